# Guard ring of the input node

The input node `in` is the most sensitive net of the CSA. M4, M1/M2, M3, C_F and the `in` pin are placed inside one p+ guard ring tied to vss, with its own contacts to met1 all round (the architecture, section Layout). The layout generator draws the ring as four mvpsd strips, each with a row of mvpsc and mcon under its met1, and ties it to the vss trunk with one via1.

We prove the ring from the GDS alone with

```
python3 -m meadow guardring build/gds/csa.gds
```

(`make guardring` runs the same). The check reads the cell named after the file unless `--cell` is given, guards the net labelled `in` (`--net`) and asks for a ring on `vss` (`--ground`).

## Rule

The check passes when all of the following hold.

- A closed loop of p+ tap, that is tap (65/44) and psdm (94/20) outside nwell (64/20), encloses every label of `in`. Where loops are nested, the innermost is the guard ring.
- The ring's net carries the vss label.
- The ring is contacted all round. li and met1 of the ring's net, clipped to the ring's tap, each form a closed loop round the enclosed area, and no stretch of the ring's centre line longer than 1.0 um lacks a licon cut, nor one that lacks an mcon cut. A licon cut counts when it lies inside the ring's tap and the ring's li. An mcon cut counts when it lies over the ring's tap and inside the ring's li and met1. A cut covers the part of the centre line beside it, within half the ring's width, so a stretch is the distance between cut edges measured along the line, round corners too.
- Every shape of `in` on every conducting layer, the whole diffusion and poly of each transistor with a source, drain or gate on `in`, the other plate of each MIM capacitor on `in`, and the `in` pin lie inside the enclosed area without touching the ring.

The 1.0 um limit is about three licon pitches. In a ring drawn by the generator the longest stretches are at the corners, where the side rows of cuts stop short.

Nets come from KLayout's LayoutToNetlist over the flattened cell. Diffusion less poly (source and drain), tap and poly join licon, then li, mcon, met1, via1, met2, via2, met3, via3 and met4. A via3 over capm joins capm to met4 and not to the met3 beneath, which is the other plate. A label is a text of the top cell on 67 to 71 with datatype 5 or 16, and it names the net of its own metal under its point. A pin is a datatype-16 shape on those layers that holds a label of the net.

## Output

The check prints the ring's position, width and net, its tap area and enclosed area, whether li and met1 close over it, the licon and mcon cuts on it, the longest stretch without each kind of cut, and every shape of `in` and its devices with layer and box. The last line starts with pass or fail, and a failure gives every reason found.

| Exit status | Meaning |
|---|---|
| 0 | pass |
| 1 | fail: no closed ring round `in`, the ring open (with its gap when that is 2 um or less), not on vss, not contacted all round, labels of `in` or vss on separate nets, or a shape of `in` or its devices outside the ring or on it |
| 2 | cannot run: file missing, not GDS or unreadable, no such cell, no label of `in` or vss, a label off its metal or on a layer that the check does not read, or via4, met5 or pad drawn in the cell |

## Result on the CSA

The figures below come from `python3 -m meadow guardring build/gds/csa.gds` at commit 4a312be, on the layout that `make layout` writes from designs/csa.toml at commit 0d49424. The check passes.

| Figure | Value |
|---|---|
| Ring | (-1.705, 2.795) to (81.330, 34.875) um, 0.410 um wide, on vss |
| Tap area | 93.722 um² |
| Enclosed area | 2570.041 um² |
| li and met1 over the ring | closed loops |
| licon cuts | 668 |
| mcon cuts | 632 |
| Longest stretch without a licon cut | 0.365 um |
| Longest stretch without an mcon cut | 0.365 um |
| Shapes of `in` and its devices | 84 |

The `in` net holds three diffusions (the drains of both M1 instances and the end of the M3 stack), the four gate fingers of M4 and the capm top plate of C_F, with their contacts and wiring up to met4. The device shapes add the full active areas of M1, M3 and M4, their other poly and the met3 bottom plate of C_F. From the listing, the shape nearest the ring is the met2 spine of `in`, 2.7 um below the ring's top side.

As a second count, tests/test_guardring.py works out the ring from the drawing instead of the GDS. The four mvpsd rects of the ring in build/layout/csa.tcl give 93.722 um². The squares rules of the kit's Magic GDS output, 170 nm licon cuts 170 nm apart for mvpsc and 170 nm mcon cuts 190 nm apart, give 668 and 632 cuts on the ring's mvpsc and mcon rects. The test holds the check within 2% of these, and on this layout they agree exactly. This is a count by rule and not a run of Magic. Magic's squares-grid aligns cuts to a grid and can place one fewer in a row.

The cases in tests/cases/guardring are drawn into GDS by the test. Each of them gives its verdict:

| Case | Verdict |
|---|---|
| 20 x 14 um ring, contacted, on vss, two nfets on `in` inside | pass |
| the same with the `in` label on li | pass |
| a bare tap loop outside the good ring | pass (the inner ring is judged) |
| a bare tap loop inside the good ring | fail, not on vss and not contacted |
| no ring | fail |
| 0.5 um gap in the tap | fail, open with a gap of about 0.500 um |
| ring tied to vref | fail, not on vss |
| a third nfet on `in` 2 um outside the ring | fail, 9 shapes outside or on the ring |
| `in` met2 ending on the ring | fail, 1 shape on the ring |
| met1 over the ring broken for 1 um | fail, met1 open and 1.63 um without mcon |
| 0.98 um without licon | pass |
| 1.02 um without licon (mcon 0.98 um) | fail |
| 1.02 um without mcon (licon 0.98 um) | fail |
| licon gaps of 1.02 and 0.60 um, in both orders | fail at 1.020 um |
| two `in` labels on separate nets | fail |
| GDS without the cell, no `in` label, `in` label on met5 or off its metal, met5 drawn | cannot run |
| missing file, truncated GDS, text file | cannot run |
| the CSA with a 0.5 um notch cut in its ring | fail, open with a gap of about 0.500 um |

## Not checked

- The ring's own design rules (width, spacing, enclosure) and the latch-up distance from taps to devices are not checked here.
- The substrate and wells are not conductors here. A ring counts as on vss only through metal to the vss label, and one tie is enough.
- The net is the layout's, so a device that the schematic puts on `in` but the layout leaves unconnected is not seen. LVS finds that case.
- Labels inside subcells name nothing.
- A ring that is not a Manhattan loop of one width (a spur of tap, a crossbar, a 45° edge) fails as not measurable.
- Layers above met4 stop the check rather than being traced.
- One net is guarded per run, and no n-well ring is checked.
