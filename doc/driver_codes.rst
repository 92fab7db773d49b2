Driver edge codes
=================

How the edge is set
-------------------

The driver's main stage is five legs of 3.2 mA whose collectors share the pads, with 50 ohm of rppd
back-termination from each pad to vcc. Each leg has its own pair of emitter followers and its own CML
pre-driver (1.6 mA into about 185 ohm). The five pre-driver outputs are joined in a chain by 550 ohm
rppd segments, one chain for each side, with a 13.5 fF cap_cmim from every node to vcc, to which the
drawn line adds 11 to 13 fF of wiring (``doc/driver_layout.rst``). Node, leg and
enable share one index, so ``en[k]`` biases pre-driver k, which drives node k, which drives leg k.

A pre-driver that is biased on drives its node directly. One that is biased off has its tail switch
open and its two load switches (sg13_hv PMOS, gates from a small level shifter at vcc level) open as
well, so its node is driven only along the line from its neighbours and its leg switches later. The
edge at the pad is the sum of five current steps spread over time. With ``10001``, for example, legs 0
and 4 switch first, legs 1 and 3 follow, and leg 2 in the middle of the line comes last.

The load switches matter. An off pre-driver whose loads stayed on the line would divide the drive of
its neighbours down, and a leg two segments away would no longer steer its whole tail. A 50 kohm
bleeder from each node to vcc keeps an open node defined while vdd is down, and it costs the farthest
off node of a code about 3% of its swing.

Codes are written ``en[4]`` first, in the order of the Verilog literal ``5'bxxxxx`` in
``rtl/lane_ctrl.sv``. The line is symmetric, so a code and its mirror image give the same edge (the
table below shows ``01011`` and ``11010`` alike). A code is usable only if every off leg lies within two
segments of an on pre-driver.

Stored codes
------------

======== ======= ========= ================================
Rate     Code    Off legs  20-80% rise at tt (extracted)
======== ======= ========= ================================
10 Gb/s  01011   2, 4      28 ps, 0.28 UI
5 Gb/s   10001   1, 2, 3   58 ps, 0.29 UI
======== ======= ========= ================================

We aimed both codes at 0.30 UI at tt. The slow corner at 105 C moves the edge up by about 25% and the
fast corner down by about 20%, so a tt edge a little under 0.30 UI keeps both ends inside 0.2 to
0.4 UI with about 0.03 UI to spare at each. Other codes near the aim were ``01110`` (0.33 UI at 10 Gb/s) and
``00100`` (0.45 UI at 5 Gb/s, too slow, and its end legs reach only 99.0% within a 5 Gb/s bit at tt).

Results at the corners
----------------------

The figures below are from the driver bench (``benches/driver.py``) in the clean-clone CI run of the
lane configuration, on the extracted driver (``make extraction``), fed by CML bench sources through
50 ohm, with the channel model and its receiver as the load and the duty detector on the pads.
Edges are in UI of each code's own rate.

============ ======== ======== ======== ======== ======== ======== ==========
Point        Rise 10G Fall 10G Swing    Rise 5G  Fall 5G  Swing    leg_switch
             (UI)     (UI)     10G      (UI)     (UI)     5G       (%)
                               (mVppd)                    (mVppd)
============ ======== ======== ======== ======== ======== ======== ==========
tt, 27 C     0.283    0.284    831      0.290    0.289    815      99.66
ss, 105 C    0.371    0.373    842      0.370    0.368    826      98.36
ss, -20 C    0.316    0.317    818      0.331    0.329    802      99.71
ff, -20 C    0.228    0.229    821      0.232    0.231    806      99.90
============ ======== ======== ======== ======== ======== ======== ==========

Every row holds at every point. The 10 Gb/s fall at ss, 105 C keeps 0.027 UI to the limit and the
ff rise 0.028 UI. The driver alone, without the detector (the drawn driver's own row,
``signoff/driver.toml``), gives a 10 Gb/s rise of 0.2834 UI at tt, 0.3713 at ss and 0.2284 at ff.
The bench with the driver fed through ``cml_mux2`` and ``clock_buffer`` (``--front``) has not been
run on the present drawing.

Earlier drawing
---------------

The first drawing had sg13_lv tail switches under the mirrors, leg trickles and 10.5 fF line caps.
Behind ``cml_mux2`` and ``clock_buffer`` (``--front``, duty code 0) its extraction gave the figures
below, against its schematic through the same bench, which shows what the drawn wiring costs.

============ ================ ================ ================ ================
Point        Rise/fall 10G    Rise/fall 10G    Rise/fall 5G     Rise/fall 5G
             schematic (UI)   extracted (UI)   schematic (UI)   extracted (UI)
============ ================ ================ ================ ================
tt, 27 C     0.227 / 0.226    0.298 / 0.301    0.224 / 0.225    0.292 / 0.294
ss, 105 C    0.294 / 0.294    0.367 / 0.369    0.270 / 0.271    0.350 / 0.352
ss, -20 C    0.261 / 0.260    0.330 / 0.332    0.251 / 0.252    0.329 / 0.331
ff, -20 C    0.182 / 0.182    0.245 / 0.248    0.189 / 0.187    0.246 / 0.246
============ ================ ================ ================ ================

The drawing added about 0.07 UI at every point, most of it from the line's wiring, and moved the
swing by less than 4 mVppd. Before that drawing the schematic carried estimated wire loads (5 fF a
line node, 20 fF a pad) and 18 fF line caps, and gave 0.292 UI at tt and 0.369 UI at ss at
10 Gb/s. The first drawing with 18 fF caps gave the driver alone 0.4288 UI at ss, so the caps were
cut to 10.5 fF and the legs' followers turned to shorten the line (``doc/design_notes.rst``,
Driver layout). With the hv tail switches of the present drawing the ff edge fell to 0.212 UI, and
the line caps went to 13.5 fF (``doc/design_notes.rst``, Wake settling at ss, 105 C). The stored
codes did not change.

Measurement
-----------

The bench sends ``0000 1111`` four times at the code's rate, with 25 ps edges from the source, and
skips the first 8 bits. Swing and the 20-80% times of the pad differential come from ``tools/edge.py``.
At each data transition the first leg whose collector currents cross marks the start of the bit at the
pad. One UI later the bench reads each leg's share of its tail on the new side and the differential at
its pair's bases. ``leg_switch_pct`` is the least share over legs, transitions and both codes, and each
leg's least share and input are printed as well. Note that the leg currents are read by device name
(``xqa`` and ``xqb`` of each ``driver_leg``). The bench reads the netlist that it is given: a
schematic driver has its legs as subcircuits (``xdut.xleg0.fp``), an extracted one is flat
(``xdut.xleg0_fp``, ``@q.xdut.xleg0_xqa.qnpn13g2[ic]``), and a name found in neither form stops the
bench. Where the configuration gives the driver a layout, a schematic driver stops it too, unless
``--allow-schematic`` is given, and then every run says that its figures are schematic.

Newton's first step sends the npn13G2 self-heating to NaN on this deck ("temperature limiting function
received NaN"), even from nodesets at the solution, so the operating point comes from a 100 ns
pseudo-transient that starts from nodesets on the references and inputs, run again at finer steps
when it fails. A log that carries the NaN line fails the bench.

The bench runs only through ``signoff sim``, which supplies the corner. ``make driver RATE=5G
EN=10101 CORNER=ss`` runs one rate with another code, and without ``EN`` the bench reads the stored
codes through ``tools/codes.py``. The make target passes its settings as ``DRIVER_RATE`` and
``DRIVER_EN``, and runs the bench under another name, so the rows, which hold the stored codes of
both rates, do not judge it. It exits 0 once the bench has printed the rate's figures. In
``signoff run`` the bench runs without these settings and prints both rates at their stored codes. ``--front`` feeds the driver through ``cml_mux2`` and ``clock_buffer``, and ``--alone``
(the drawn driver's configuration) runs the driver without the detector behind the bench source.

Sweep of every code
-------------------

``make codes`` runs all 32 codes at tt on the extracted driver alone, through the drawn driver's
configuration (50 ohm bench source, no detector), with the channel as the load, at the 5 Gb/s
pattern. The table below is from its run on the present drawing (hv tail switches, 13.5 fF line
caps), written by ``python3 tools/codes_table.py build/codes/spec/driver/tt/sweep.txt``. The sweep
writes ``sweep.txt`` in its run folder and prints no row figure, so ``signoff sim`` reports
rise_10g as not measured and make exits with an error after a complete sweep. The edge in ps holds for either
rate. The share and the input are read 100 ps (one 10 Gb/s UI) and 200 ps (one 5 Gb/s UI) after the
first leg crosses, and each is the least over legs and transitions. A negative input means a leg
had not yet crossed. The rule column tells whether every off leg lies within two segments of an on
pre-driver. With ``00000`` every node floats on its bleeders, so that row shows only that the code
is useless.

====== ===== ======= ======= ======= ======= ======= ======= =======
Code   Rule  Rise    Fall    Swing   Share   Input   Share   Input
             (ps)    (ps)    (mVppd) 100 ps  100 ps  200 ps  200 ps
                                     (%)     (mV)    (%)     (mV)
====== ===== ======= ======= ======= ======= ======= ======= =======
00000  no    284.8   367.3   266     0.7     -182    1.7     -158
00001  no    222.8   221.0   815     1.4     -166    36.8    -27
00010  no    142.0   141.1   821     9.3     -102    75.1    62
00011  no    143.9   142.7   821     11.1    -95     79.7    75
00100  yes   94.6    94.2    822     60.4    26      98.3    173
00101  yes   69.0    68.4    819     67.3    42      99.2    196
00110  yes   65.7    65.2    820     73.1    57      99.4    202
00111  yes   67.4    66.7    819     72.6    56      99.4    204
01000  no    142.0   141.1   821     9.3     -102    75.1    62
01001  yes   41.0    40.8    819     99.4    205     99.9    272
01010  yes   35.2    35.0    819     99.7    222     100.0   277
01011  yes   28.1    27.9    818     99.6    221     100.0   279
01100  yes   65.7    65.2    820     73.1    57      99.4    202
01101  yes   25.6    25.4    818     99.8    236     100.0   282
01110  yes   31.2    31.0    818     99.8    237     100.0   282
01111  yes   20.4    20.3    819     99.8    238     100.0   283
10000  no    222.9   221.0   815     1.4     -166    36.8    -27
10001  yes   58.1    57.7    819     94.4    134     99.9    246
10010  yes   41.0    40.8    819     99.4    205     99.9    272
10011  yes   32.7    32.5    818     99.7    229     100.0   280
10100  yes   69.0    68.4    819     67.2    42      99.2    196
10101  yes   22.4    22.3    819     99.9    272     100.0   287
10110  yes   25.6    25.4    818     99.8    236     100.0   282
10111  yes   17.7    17.7    819     100.0   278     100.0   287
11000  no    143.9   142.8   821     11.1    -95     79.7    75
11001  yes   32.7    32.5    818     99.7    229     100.0   280
11010  yes   28.1    27.9    818     99.6    221     100.0   279
11011  yes   17.7    17.7    819     100.0   279     100.0   287
11100  yes   67.4    66.7    819     72.5    56      99.4    204
11101  yes   17.7    17.7    819     100.0   278     100.0   287
11110  yes   20.4    20.3    819     99.8    238     100.0   283
11111  yes   13.7    13.7    820     100.0   288     100.0   288
====== ===== ======= ======= ======= ======= ======= ======= =======
