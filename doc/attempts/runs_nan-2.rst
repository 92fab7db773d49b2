runs_nan, attempt 2
====================

What was tried
--------------

Nodesets in the bias, filter and trip decks, so that Newton starts near the solution and every
npn13G2 starts at the ambient temperature. No circuit was changed. The decks are written by
benches/modelflow.py (``bias_deck``, ``filter_deck``) and benches/detector.py (``trip_deck``).

- Bias run: the powered-down levels of the first time point (iref at 0.75 V, every ib output,
  level-shifter source, bias_ok and the block's pgate, sense and sense_b at 0 V) and the thermal
  node of each bench npn13G2 diode (xdiode_*.t) at 0.
- Filter and trip runs: the detector's filter nodes at the pads' common mode, the stage emitters
  (e1, e2, e3 at vcc - 1.09, 0.94, 0.88 V), the stage outputs (o1 at vcc - 0.2 V, o2 at
  vcc - 0.12 V, o3 at vcc - 0.125 V), the shifter outputs (sp, sn at vcc - 0.89 V), the StrongARM
  gates (0.965 V), its precharged outputs, the latch cleared, and the thermal node of every
  npn13G2 of duty_detector at 0. A new helper, ``detector.thermal_nodes``, lists those nodes from
  the netlist.

The levels were read from the operating points of the CI decks at tt, and the node groups were
first tried on copies of the CI decks at the four points (build/exp/probe).

Run
---

Commit e22f561 with benches/modelflow.py and benches/detector.py changed (patch in
build/exp/attempt2.patch). Each bench was run alone, one point after the other::

    signoff sim signoff/lane.toml detector --corner tt -j 1
    signoff sim signoff/lane.toml detector --corner ss -j 1
    signoff sim signoff/lane.toml detector --corner ss --at temp=-20 -j 1
    signoff sim signoff/lane.toml detector --corner ff -j 1
    signoff sim signoff/lane.toml model --corner tt -j 1   (and ss, ss at -20 C, ff)

CPU time (user, minutes): detector 1.8, 5.3, 2.0 and 1.9, model 1.7, 2.8, 1.8 and 1.8 at tt, ss,
ss at -20 C and ff. The figures are from the extracted driver and the schematics of the other
blocks. The baseline is the clean-clone CI run of b4cf6e4 for the model at tt, ss and ff (the
later commits change documents only, and the CI decks rerun here gave the same figures), and
runs of the unchanged commit for the model at ss, -20 C and the detector bench at every point.

Results
-------

Runs that still log the line, of the five runs of the model bench and of the 20 mismatch samples
of the detector bench (pads and trip runs):

======== ========================= ========================= ===========================
Point    Model bench, before        Model bench, after         Detector trip runs, before / after
======== ========================= ========================= ===========================
tt       tail, filter, pads, trip   tail, pads                 20 / 1
ss       all five                   tail, pads, trip           20 / 18
ss -20 C tail, filter, pads         tail, pads, trip           1 / 20
ff       tail, pads                 tail, pads, trip           0 / 14
======== ========================= ========================= ===========================

The bias and filter runs were clean at all four points, and their figures did not move:
bias_up_s 7.49059e-08, 8.29272e-08, 8.10714e-08 and 6.9039e-08 s, detector_tau1_s 1.03779e-08,
1.18719e-08, 1.29118e-08 and 8.81088e-09 s, detector_tau2_s 2.04374e-09, 2.46956e-09,
2.45728e-09 and 1.6642e-09 s at tt, ss, ss at -20 C and ff. The model's own figures
(training_us 2.736, 2.4864, 2.896 and 2.9856 us, wake_word_clocks 8, duty_code 42, 37, 45 and
47, eye_height_mv 286.383, 234.137, 267.795 and 306.749) were the same before and after.

The trip run got worse. Its balanced nodesets are far from the solution in the steered steps of
the preamp-zero search (15 and 7.5 mV), and the line came back in more trip runs than before at
ss, -20 C and ff. Without mismatch the trip point sits within one search step of zero and its
sign comes from the solver: detector_offset_v went from 4.905e-07 to -4.905e-07 V at ss and ff
and from 1.51345e-05 to 1.61155e-05 V at ss, -20 C. Of the 800 detector bench figures, four
moved: sample 13 at ss, -20 C (offset_ps 0.6011 to 0.5931, trip_mv 1.1724 to 1.1567,
strongarm_offset_mv 0.0078 to -0.0078, one search step) and sample 16 at ff (filter_offset_mv
0.0010 to 0.0011).

Outcome
-------

Not taken as a whole. The bias and filter nodesets cure those two runs with unchanged figures
and are carried into attempt 3. The trip nodesets are dropped. The tail and pads runs were not
touched here.
