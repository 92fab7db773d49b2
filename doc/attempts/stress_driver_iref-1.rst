stress_driver_iref, attempt 1
=============================

What was tried
--------------

The sg13_hv guard of ``doc/crossed_corners.rst``, with its gate on the cascode node (0.6 vcc). In
each ``driver_leg`` a new ``xguard`` (sg13_hv_nmos, w=160u l=0.45u ng=32, gate ``cascode``) was put
between the hv switch ``xsw`` and the mirror ``xtail``, so that the mirror drain ``s`` sits under the
guard's source and the switch now ends on a new node ``m``. The keeper ``xkeep`` moved to ``e e m``.
The pre-driver was left as it was. The idea was that the guard holds ``s`` a threshold under 0.6 vcc,
near 0.9 V, whatever the floating emitter does once tail_hv turns the switch on.

Only ``circuits/driver.sp`` was changed. The circuit was a private copy, and the product files were restored.

Run
---

From commit e22f561 with ``circuits/driver.sp`` changed, on the schematic driver::

    bash tools/stress.sh config
    signoff sim build/stress/stress.toml stress_iref --corner tt --schematic -j 1 --out build/exp/a1_sch_iref

tt, 27 C, ``--state iref_missing``. 1.75 CPU minutes. The unchanged schematic was run the same way
for reference (``build/exp/a0_sch_iref``, 1.79 CPU minutes).

Figures
-------

The rating is 1.32 V across any two terminals of an sg13_lv device.

======================================== ================= ===================================
Figure, window released                   Schematic, as is  Schematic with the guard
======================================== ================= ===================================
Largest sg13_lv voltage in the deck       1.4904 V          1.5925 V
sg13_lv devices over 1.32 V               5                 17
Leg mirror drains (``xleg*.xtail`` d-s)   1.4904 V          1.25 V at 9.0 ns, 1.11 V at 22 ns
Follower switches (``x*.xsw`` d-b)        under 1.32 V      1.5925 V (input), 1.5844 V (legs)
Pre-driver code switches (``xswe``)       under 1.32 V      1.4417 V
======================================== ================= ===================================

The extracted driver gives 1.452 V at the same point (``make stress``), so the schematic reads
about 40 mV high here.

Outcome
-------

Not taken. The guard keeps the leg mirror drains under the rating, but the drains still rise from
0 to 1.2 V at release, and the guards' 1.1 pF of channel couples that step into the cascode node.
The node comes from a 77 and 115 kohm divider with 150 fF, so it is kicked to about 2.2 V and
decays over tens of ns. Every follower cascode then passes the higher level to its sg13_lv switch
(node ``c``), and twelve follower switches reach 1.58 to 1.59 V. The pre-driver code switches rise
as well. A guard needs a stiff gate bias, and the cascode node is not one.
