Driver layout
=============

.. image:: driver_layout.png

The driver is drawn by ``layout/driver.py``, a KLayout script that places the kit's own PCells
(SG13_dev ``npn13G2``, ``rppd``, ``cmim``, ``nmos``, ``nmosHV``, ``pmosHV``, ``ptap1`` and
``ntap1``) and draws each net as boxes on named layers. ``make layout`` writes
``build/layout/driver.gds`` and the picture above, and ``make extraction`` extracts it. The GDS is
never committed.

Floorplan
---------

Each subcircuit of ``circuits/driver.sp`` is one GDS cell: the emitter follower (used twelve times),
the pre-driver's level shifter, the pre-driver, the leg and the tail enable, under the top cell
``driver``. The five legs stand side by side in columns 40 um apart, with their pre-drivers in a row
below them. Each pre-driver output rises straight on Metal4 into its node of the RC line, and the
line runs in a band between the pre-drivers and the legs, every segment drawn alike, so no leg has a
longer route than its neighbour. The legs' followers are turned so that the line lands beside their
bases. The input followers, the bias reference and the cascode divider sit at the left end. The tail
enable and its cancelling capacitor sit above the input followers, and tail_hv has a spine of its
own. The enable cell also holds the reference detector (``ib_ok``) in an sg13_lv row over its lines,
with its own vdd and gnd rails and an ib line tied to the spines. held, the source of the enable's
pull-down, comes back down to it on a Metal4 strap at the cell's left edge.

The two sides of every pair are mirrored about the column's centre line, and each side of a leg
pair (``xqa``, ``xqb``) is one npn13G2 with Nx=2, so it keeps its name in the extraction. Every HBT
and every MOS switch has ptap1 strips beside it. The long resistors (bleeders, pre-driver trickles and
the cascode divider) are drawn as series segments of 11 to 16 um, which LVS merges.

Supplies run on Metal5 rails over each row, fed from TopMetal1 over the vcc and gnd spines. The pad
trunks are 10 um wide over the three middle legs and 4 um beyond them, where each carries one leg.
Each back-termination carries up to 12 mA, and leaves its 12 um head through at least 30 vias a level
onto 6.5 um of Metal3 or Metal4. These widths follow the current-density rules of the SG13G2 process
specification (section 2.15) at 105 C, and the leg and pre-driver tail wires are widened to 2 mA/um.
No tool checks current density; the widths were set from the rules by hand.

Every port (dp, dn, en0 to en4, ib, tail_en, padp, padn, vcc, vdd, gnd) is labelled on metal in the
top cell.

Sign-off
--------

``signoff run signoff/driver.toml`` judges the drawn block: DRC with the kit's KLayout deck, LVS by
Magic and netgen against ``circuits/driver.sp``, the capacitance extraction, and the row on the
driver alone (its 10 Gb/s rise at tt, ss and ff, ``benches/driver.py --alone``). Antenna and density
rules are not run.

============================ ========================================
Cell                         Size (um)
============================ ========================================
driver (top)                 244 x 170.9, 41,700 um2, 204 devices
leg                          40 x 54.0
pre-driver                   40 x 43.6
follower                     11.3 x 29.9
pre-driver level shifter     18.5 x 10.4
tail enable                  24.0 x 31.0
============================ ========================================

Extraction
----------

Magic extracts capacitance only, and writes each MOS finger as a device of its own (843
transistors for the schematic's 122). ``tools/reduce_extraction.py`` joins fingers that share nets,
model and sizes into one device with ``ng`` and the summed diffusion areas, and grounds every
coupling under 0.1 fF at both ends, so each net keeps its whole capacitance. The result, ``build/layout/driver_extracted.spice``, is what signoff checks against the
schematic and what the benches simulate. On the same drawing at tt the joined fingers gave the
driver alone 0.3097 UI and 856.8 mVppd against 0.3083 UI and 864.0 mVppd finger by finger, at a
fifth of the CPU time, and grounding the small couplings moved the rise by 0.0002 UI and took
another 28% off.

The extracted netlist is flat. Inner nets take their instance path with underscores
(``xleg0_fp``), and the leg pair devices keep their names (``@q.xdut.xleg0_xqa.qnpn13g2[ic]``), which
``benches/driver.py`` finds by reading the netlist that it is given.

Wiring capacitance of the drawing, summed over the capacitors on each node:

=============== ======= ======= ======= ======= =======
Node            0       1       2       3       4
=============== ======= ======= ======= ======= =======
lp (fF)         10.71   12.67   12.67   12.67   10.77
ln (fF)         10.82   12.75   12.75   12.75   10.72
=============== ======= ======= ======= ======= =======

padp carries 58.86 fF and padn 55.56 fF, of which 16.57 fF lies between the two pads. Each leg
follower output carries 14.1 fF, and the input followers' outputs ip and in carry 50.1 and 49.2 fF.
Each line node adds 13.5 fF of cap_cmim to its wiring.
