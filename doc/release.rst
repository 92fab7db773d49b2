Release
=======

A release is cut with ``signoff run CONFIG --release`` on each configuration, which runs every
check and accepts nothing open. Every locked row of ``signoff/lane.limits.toml`` and
``signoff/driver.limits.toml`` is met, so no row waits for out_of_reach on its locked row. What
stays open is the project's own items in ``signoff/pending``, each with its best figure and one
record for each attempt in ``doc/attempts/``:

=================== ===================================================== ==============================
Item                Best figure                                           Attempt records
=================== ===================================================== ==============================
runs_nan            NaN line gone from the bias, filter and pads runs,     ``runs_nan-1`` to ``-3``
                    still in the tail and trip runs
lane_fill_duty      fill -1.52 ps against the duty bench's +0.04 ps at    ``lane_fill_duty-1`` to ``-3``
                    ss, 105 C, with four more fill words (earlier
                    circuits)
lane_startup_ss105  0.3% between the compared and the later eye, with     ``lane_startup_ss105-1`` to
                    a deck that fails at ff                               ``-3``
=================== ===================================================== ==============================

The stretch row idle_power (4.33 mW at ff against 4 mW) gates nothing and is not pending. Its three
attempts are recorded as ``idle_power-1`` to ``-3``. The clock buffer and the driver with iref
missing were brought within their ratings (``stress_clock_buffer-1`` and ``-2``,
``stress_driver_iref-1`` to ``-3``), and later the duty detector and the CML serialiser, with the
mends of ``stress_detector-2`` and ``stress_cml_vbc-2`` (``doc/stress.rst``). The difference between
the duty bench and the running lane (``duty_pattern-1`` to ``-3``) was found in the bench's clock and
references and mended (``doc/duty.rst``).

Release runs
------------

Both configurations were run with ``--release`` in the clone of the clean-clone CI run of a0a8bd7,
after that run, each as ``signoff run signoff/NAME.toml --release``:

============= ======================================================== ==============================
Configuration Verdict                                                  Refused
============= ======================================================== ==============================
driver.toml   SIGNOFF PASS (lock, pex, lvs, drc, spec 2 of 2, faults   nothing
              1 of 1)
lane.toml     SIGNOFF PASS (lock, spec 37 of 37, faults 3 of 3;        nothing
              ``report.json`` gives ``release = true``)
============= ======================================================== ==============================

The release bars judge the locked rows, the lock and the faults, and the project's own items under
keys with no colon are not theirs to judge, so signoff refused nothing. Those items stay open in
``signoff/pending`` with the records above, and only the stretch row idle_power is missed among the
locked rows (4.33 mW at ff, printed as a note).
