stress_driver_iref, attempt 2
=============================

What was tried
--------------

A clamp on each leg's mirror drain. With iref missing, the release couples charge from tail_hv
through the hv switch into ``e`` and ``s``, and nothing discharges it: the followers and the leg pair
can only source current into ``e``. The extracted run showed ``s`` at 1.452 V 2.2 ns after release,
falling slowly on leakage to 1.13 V at 22 ns.

In each ``driver_leg`` a diode-connected ``xclamp`` (sg13_hv_nmos, w=2u l=0.45u, drain and gate on
``s``, source on gnd) was added beside the mirror. A DC sweep of the device (w=1u l=0.45u, kit hv
models, outside signoff) sized it:

==================== ======== ======== ======== ========
Drain voltage        tt 27 C  ff -20 C ff 105 C ss 105 C
==================== ======== ======== ======== ========
0.8 V                6.6 uA   13.1 uA  11.6 uA  3.9 uA
0.9 V                14.2 uA  25.2 uA  19.6 uA  8.4 uA
1.3 V                70 uA    101 uA   71 uA    46 uA
==================== ======== ======== ======== ========

In operation ``s`` sits at 0.40 to 0.90 V over the stress points (0.76 V at ff, 0.90 V at
ff_hot_high), so the 2u clamp adds up to about 40 uA to a 3.2 mA tail there.

Only ``circuits/driver.sp`` was changed. The circuit was a private copy, and the product files were restored.

Run
---

From commit e22f561 with ``circuits/driver.sp`` changed, on the schematic driver::

    signoff sim build/stress/stress.toml stress_iref --corner tt --schematic -j 1 --out build/exp/a2_sch_iref

tt, 27 C, ``--state iref_missing``. 1.84 CPU minutes.

Figures
-------

===================================== ================= =========================
Figure, window released                Schematic, as is  Schematic with the clamp
===================================== ================= =========================
Largest sg13_lv voltage in the driver  1.4904 V          1.3170 V
sg13_lv devices over 1.32 V            5                 0
Leg mirror drains at 9.0 / 22 ns       1.476 / 1.119 V   1.195 / 1.069 V
===================================== ================= =========================

The peak is at 8.53 ns (8.72 ns as is), and the drains fall under 1.2 V within 0.5 ns of it.

Outcome
-------

Not taken. The schematic meets the rating by 3 mV, which leaves nothing for the corners that the
iref-missing state does not run. The clamp also draws current in operation at hot and fast points.
Attempt 3 keeps the switches off instead and takes nothing from the running driver. The clamp was
not drawn.
