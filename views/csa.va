// Behavioural model of csa at tt; it leaves out noise, mismatch, process corners and temperature, supply rejection, large-signal limits other than the Krummenacher return (output swing, slewing and the saturation of the cascodes), the input pad network, start-up, the capacitance of the reference pins, and the gain stage's poles above the second.
// Written by python3 -m meadow views designs/csa.toml (make views) from the design, the tables at tt and ngspice runs of build/reduced/csa.spice. Do not edit.
`include "disciplines.vams"

module csa(in, out, ibias, ikrum, vdd, vss);
inout in, out, ibias, ikrum, vdd, vss;
electrical in, out, ibias, ikrum, vdd, vss;
electrical pole, k;  // gain-stage pole, node K

// REFERENCE PINS
parameter real ibias0 = 3e-07;  // design current out of ibias
parameter real vsg_ibias = 1.839;  // vdd less v(ibias), op of the extracted netlist at tt
parameter real gmid_ibias = 2.052;  // gm/ID of MPB, equation layer
parameter real ikrum0 = 2e-08;  // design current out of ikrum (I_K)
parameter real vsg_ikrum = 1.052;  // vdd less v(ikrum), op of the extracted netlist at tt
parameter real gmid_ikrum = 11.16;  // gm/ID of MKP, equation layer

// GAIN STAGE
parameter real gm4 = 5.365e-05;  // gm of M4, equation layer
parameter real a0 = 3.787e+06;  // open-loop gain at 1 Hz, ac of the extracted netlist at tt
parameter real cout = 1.169e-14;  // gives the gain at 1 MHz (164.3) of the extracted netlist at tt with C_F and the bench's 30 fF
parameter real tau = 3.132e-09;  // second pole, gives unity gain at 94.63 MHz (GBP of the extracted netlist at tt)
parameter real cin = 6.076e-14;  // C_in, equation layer
parameter real gin = 2.294e-09;  // drain conductance of M1 and M3, equation layer
parameter real vin0 = 0.7867;  // v(in), op of the extracted netlist at tt

// CHARGE GAIN
parameter real cf = 1.026e-14;  // C_F with the in-out coupling, equation layer
parameter real vbase = 1.092;  // baseline v(out), op of the extracted netlist at tt

// KRUMMENACHER NETWORK
parameter real tail_ratio = 1.07;  // M13's current over I_K, op of the extracted netlist at tt
parameter real share = 0.5524;  // M1's share of the tail, op of the extracted netlist at tt
parameter real gmid_pair = 18.18;  // gm/ID of M1, equation layer
parameter real gmid_m3 = 5.629;  // gm/ID of M3, equation layer
parameter real ck = 1.595e-12;  // C_K with node K's wiring, equation layer
parameter real vsg_k = 1.303;  // vdd less v(nk), op of the extracted netlist at tt
parameter real gk = 1.073e-09;  // gives the shift of 1.203 mV at 10 nA of leakage, leak of the extracted netlist at tt

// SUPPLY
parameter real idd0 = 4.464e-06;  // idd, op of the extracted netlist at tt

real ib, ik, gm, tail, steer;

analog begin
  // REFERENCE PINS
  ib = ibias0 * limexp(gmid_ibias * (V(vdd, ibias) - vsg_ibias));
  ik = ikrum0 * limexp(gmid_ikrum * (V(vdd, ikrum) - vsg_ikrum));
  I(vdd, ibias) <+ ib;
  I(vdd, ikrum) <+ ik;

  // GAIN STAGE
  gm = gm4 * ib / ibias0;
  I(pole, vss) <+ gm4 * (V(pole, vss) - V(in, vss) + vin0) + gm4 * tau * ddt(V(pole, vss));
  I(out, vss) <+ gm * V(pole, vss) + gm / a0 * (V(out, vss) - vbase) + cout * ddt(V(out, vss));
  I(in, vss) <+ cin * ddt(V(in, vss)) + gin * (V(in, vss) - vin0);
  I(in, out) <+ cf * ddt(V(in, out));

  // KRUMMENACHER NETWORK
  tail = tail_ratio * ik;
  steer = tanh(gmid_pair * (V(out, vss) - vbase) / 2 + atanh(1 - 2 * share));
  I(in, vss) <+ tail * (1 - steer) / 2;  // M1
  I(k, vss) <+ tail * (1 + steer) / 2;  // M2
  I(vdd, k) <+ tail * (1 - share) + gk * (V(vdd, k) - vsg_k) + ck * ddt(V(vdd, k));  // M14
  I(vdd, in) <+ tail_ratio * ikrum0 * share * limexp(gmid_m3 * (V(vdd, k) - vsg_k));  // M3

  // SUPPLY
  I(vdd, vss) <+ (idd0 - ibias0 - (1 + tail_ratio) * ikrum0) * ib / ibias0;
end
endmodule
