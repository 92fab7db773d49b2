runs_nan, attempt 3
====================

What was tried
--------------

The pads run (benches/detector.py, ``pads_deck``, used by the detector bench and by the model
bench) takes each of its two operating points from a pseudo-transient, as the driver bench does:
nodesets on dp and dn at the crossing (vcc - 0.15 V) and ``optran 0 0 0 0.5n 400n 0`` after each
``reset``. At ss the shared retry in tools/spice.py then runs it again at trtol 3 and at 0.25 ns
steps. The bias and filter nodesets of attempt 2 were kept and its trip nodesets removed, so the
trip deck is as before. No circuit was changed.

Run
---

Commit e22f561 with benches/modelflow.py and benches/detector.py changed (patch in
build/exp/attempt3.patch), figures from the extracted driver and the schematics of the other
blocks, each bench run alone with ``-j 1``::

    signoff sim signoff/lane.toml model --corner tt -j 1   (and ss, ss at -20 C, ff)
    signoff sim signoff/lane.toml detector --corner tt -j 1   (and ss at -20 C, ff)
    signoff sim signoff/lane.toml detector --corner ss -j 1 --samples 3

CPU time (user, minutes): model 2.0, 7.8, 1.7 and 1.9 at tt, ss, ss at -20 C and ff, detector
5.6, 5.8 and 5.4 at tt, ss at -20 C and ff (20 samples each), against 2.1, 2.0 and 2.1 before,
and 12.8 at ss for the first 3 samples, against 2.9 for all 20 before. The baseline is the one of
attempt 2.

Results
-------

The bias, filter and pads runs were clean at all four points. The tail run was not changed and
still logs the line everywhere, and the trip run logs it at tt and ss as before (in every
sample at tt and in the three at ss, and once at ss, -20 C in the detector bench).

Every figure of the model bench stayed the same at every point except detector_offset_v, which
moved from -4.905e-07 to 4.905e-07 V at tt, from 4.905e-07 to -4.905e-07 V at ss and from
1.51345e-05 to 1.61155e-05 V at ss, -20 C. Without mismatch the trip point lies within one
search step (15.6 uV) of zero, and a common mode 10 uV away at the trip deck's input moves it.

The pads' operating point moved by about 10 uV. At ss the old one was not symmetric (diff_one
0.410881, diff_zero -0.410872 V, 821.8 mVppd) and the new one is (0.410867 and -0.410867 V,
821.7 mVppd), as a Newton run without the initial iteration also gave. In the detector bench,
pad_cm_v moved by one in the last digit in sample 3 at tt (2.1034 to 2.1035 V) and in samples 3
and 12 at ff, and filter_offset_mv of sample 16 at ff went from 0.0010 to 0.0011 mV. No other of
the 200 figures a point moved at tt, ss at -20 C and ff, and none of the 30 of the three samples
at ss moved.

The pseudo-transient costs about 10 CPU s a pads run. At ss its first two tries fail after about
2 CPU minutes each before the retry at 0.25 ns passes, which took the model bench's detector
runs at ss from 0.2 to 4.8 CPU minutes, in every bench that runs the model's block runs.

Before this attempt the tail run was tried on copies of the CI decks (build/exp/probe) without a
bench change. Nodesets on the driver's named nodes at their operating-point values, with every
npn13G2 thermal node at 0, left it clean with unchanged figures at tt, ss at -20 C and ff. At ss
Newton failed even from nodesets on every node at the solution, and with itl1 = 1000, and the
gmin stepping that followed passed through the NaN. A pseudo-transient of 2 us at tt moved
tail_settle_s from 1.27023e-09 to 1.26963e-09 s.

Outcome
-------

Not taken. The bias, filter and pads runs are cured, but the tail and trip runs still log the
line, the pads' figures move in the last printed digit, and the cost at ss is large. The product
files were restored.
