stress_clock_buffer, attempt 1
==============================

Change
------

The common load resistor of the ramp stage, ``xrcm`` (vcc to ``top``), was shortened from w=4u
l=3.7u (260 ohm) to w=4u l=1.96u (145 ohm). Each output-pair base (``mid_p``, ``mid_n``) then sees
its 300 ohm ramp load plus 145 ohm to vcc, which is 487 ohm at wcs and 105 C (483 ohm at wcs, -20 C,
444 ohm at tt) against 612 ohm before, so ``xq2a`` and ``xq2b`` fall under the 500 ohm clause of the
Vce rating. The common drop shrinks from about 0.44 V to 0.25 V, which lifts ``mid_p`` and ``mid_n``
by about 0.2 V. We expected this to pull the ramp pair's Vbc after release (``xq1a``, ``xq1b``,
base on the input follower, collector on ``mid_n`` or ``mid_p``) under 0.3 V, and to move the
output pair's Vbc up by the same amount. Nothing else in the block changed.

Run
---

The changed cell was a private copy in ``build/exp/a1/circuits`` (every other cell copied unchanged
from ``circuits``). ``build/exp/a1/stress.toml`` is the output of ``bash tools/stress.sh config``
with its schematic path pointed at that folder. On commit e22f561 with no product file changed:

.. code-block:: sh

   signoff sim build/exp/a1/stress.toml stress --corner passives_slow_devices_fast -j 1 --out build/exp/a1_psdf

Every block is its schematic except the driver, which is its extraction
(``build/layout/driver_extracted.spice`` from ``make extraction``). The run took 5.1 CPU minutes
(304.8 s user, 1.7 s system).

Figures
-------

Largest values of the clock buffer's pairs at passives_slow_devices_fast. The rating is Vbc at most
0.3 V, and Vce above 1.4 V only where the base is driven from 500 ohm or less.

========= ======== ======================= ======================= =================
Device    Window   Vbc, V (before)         Vce, V (before)         Base to vcc, ohm
========= ======== ======================= ======================= =================
xq1a      wake     0.098 (0.370)           1.715 (1.677)           follower
xq1b      wake     0.016 (0.295)           1.744 (1.735)           follower
xq2a      wake     0.299 (0.121)           1.651 (1.927)           487 (612)
xq2b      wake     **0.303** (0.089)       1.635 (1.881)           487 (612)
xq2a      data     0.155 (-0.032)          1.455 (1.669)           487 (612)
xq1b      data     -0.184 (0.035)          1.601 (1.403)           follower
========= ======== ======================= ======================= =================

The "before" figures are from the same point in the ``make stress`` run of ``doc/stress.rst``.
``xq2b`` peaks 0.69 ns after tail_en rises, while the output tail still runs above its final
current and ``mid_n`` has not yet taken the DAC's share of the common drop.

Outcome
-------

Not taken. The ramp pair is mended and the output pair's base drive meets the rule, but the output
pair's Vbc moves up by about 0.2 V and ``xq2b`` reaches 0.303 V in wake. The release transient that
sets both peaks is the kick on ``ib`` (attempt 2).
