Parallel RC driven by a unit noise-free current source, for the impedance integral
r1 node 0 1k
c1 node 0 1n
iq 0 node dc 0 ac 1

.control
noise v(node) iq dec 20 1 10g
setplot noise1
{integral}
echo "impedance_area = $&impedance_area"
.endc
.end
