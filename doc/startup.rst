Start-up from empty
===================

``make startup`` starts the converter from empty at tt, slow and fast, once and outside CI. In
``benches/startup.sp`` CF, COUT, both bootstrap reservoirs and the inductor start empty and no latch is given
a state. VCTL rises first, VIN then rises from 0 to the corner's input in 10 us with EN low, the clock
starts once VCTL is up, and EN rises at 12 us. The load is a resistor that draws 200 mA at 1.2 V. The run
ends 49 us after EN rises. The rows are those of ``benches/startup.toml``, a configuration that includes
``signoff/hamfly.toml``, and signoff judges them. The CF precharge is not built yet, so CF is empty when
switching begins, and the rows on the switches and on CF at that moment are expected to fail until it is.

This file is written by ``scripts/startup_record.py`` from what each run left in ``build/startup``
(``CORNER/startup/spec/table.md``, the output ``CORNER/startup.log`` and the figures that the deck and its
post printed in the run's folder), so it should not be edited by hand.

Runs
----

The circuits are those of commit bcf6464. The work tree had no uncommitted changes under cells or benches.
The 3 runs took 101.4 min of wall time, three at a time, on the schematic with the
balance core extracted. The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/startup.toml startup --corner tt -j 1 --out build/startup/tt/startup
   signoff sim benches/startup.toml startup --corner slow -j 1 --out build/startup/slow/startup
   signoff sim benches/startup.toml startup --corner fast -j 1 --out build/startup/fast/startup

.. list-table::
   :header-rows: 1

   * - Corner
     - Exit
     - Wall (s)
   * - tt
     - 1
     - 5668
   * - slow
     - 1
     - 5094
   * - fast
     - 1
     - 6083

Figures
-------

A blank cell is a figure that the run did not print; the post's reason is given below the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - largest abs(Vds) of the four switches before EN rises (V)
     - 2.881
     - 2.502
     - 3.272
   * - VIN when EN rises (V)
     - 3.291
     - 2.992
     - 3.591
   * - CF less VIN/2 when EN rises (mV)
     - -1646
     - -1496
     - -1795
   * - largest abs(Vds) of the four switches from EN rising on (V)
     - 4.377
     - 4.424
     - 5.115
   * - output peak from EN rising on (V)
     -
     -
     - 1.275
   * - EN rising to the output staying within 1 % of 1.2 V (us)
     -
     -
     - 25.01
   * - output over the last microsecond (V)
     -
     -
     - 1.2
   * - CF less VIN/2 over the last microsecond (mV)
     -
     -
     - 3.601

- tt, post: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run
- slow, post: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run

Rows
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Limit
     - Worst
     - Unit
     - Status
   * - tt
     - startup_vout_peak
     - at most 1.26
     -
     - V
     - not measured
   * - tt
     - startup_switching_vds_peak
     - at most 3
     -
     - V
     - not measured
   * - tt
     - startup_cf_at_switching
     - at least -100, at most 100
     -
     - mV
     - not measured
   * - slow
     - startup_vout_peak
     - at most 1.26
     -
     - V
     - not measured
   * - slow
     - startup_switching_vds_peak
     - at most 3
     -
     - V
     - not measured
   * - slow
     - startup_cf_at_switching
     - at least -100, at most 100
     -
     - mV
     - not measured
   * - fast
     - startup_vout_peak
     - at most 1.26
     - 1.2746
     - V
     - missed on the schematic
   * - fast
     - startup_switching_vds_peak
     - at most 3
     - 5.1151
     - V
     - missed on the schematic
   * - fast
     - startup_cf_at_switching
     - at least -100, at most 100
     - -1795.3
     - mV
     - missed on the schematic

Rows that were not measured, with signoff's reason:

- tt startup_vout_peak: 1 of 1 runs gave no value: at tt iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/tt/startup/spec/startup/tt_iload_0.2/post.log
- tt startup_switching_vds_peak: 1 of 1 runs gave no value: at tt iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/tt/startup/spec/startup/tt_iload_0.2/post.log
- tt startup_cf_at_switching: 1 of 1 runs gave no value: at tt iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/tt/startup/spec/startup/tt_iload_0.2/post.log
- slow startup_vout_peak: 1 of 1 runs gave no value: at slow iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/slow/startup/spec/startup/slow_iload_0.2/post.log
- slow startup_switching_vds_peak: 1 of 1 runs gave no value: at slow iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/slow/startup/spec/startup/slow_iload_0.2/post.log
- slow startup_cf_at_switching: 1 of 1 runs gave no value: at slow iload=0.2, the post of bench startup exited with 1: post startup: the value is outside 1.2 +- 0.012 within 1e-06 of the end of the run; see build/startup/slow/startup/spec/startup/slow_iload_0.2/post.log
