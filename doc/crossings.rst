Crossings of the specification's ranges
=======================================

The specification's corners (tt, slow and fast) move the process, the passives, the control rail, the input
and the temperature together, while its ranges also allow every combination between them. We therefore run
each block's shortest testbench at four crossings of those ranges, once and outside CI. The crossings are
corners of their own in ``benches/crossings.toml``, a configuration that includes ``signoff/hamfly.toml``, so
it has the project's cells, SPICE settings, testbenches and rows. CI runs only ``signoff/*.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors
     - Capacitors
     - HBT
     - VCTL (V)
     - Temperature (C)
     - VIN (V)
   * - slow_hot
     - ss
     - wcs
     - wcs
     - wcs
     - 1.08
     - 85
     - 3.0
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 1.08
     - 85
     - 3.0
   * - slow_fast_passives
     - ss
     - bcs
     - bcs
     - wcs
     - 1.08
     - -20
     - 3.0
   * - fast_slow_passives
     - ff
     - wcs
     - wcs
     - bcs
     - 1.32
     - 85
     - 3.6

``make crossings`` runs ``signoff sim`` once for each testbench at each crossing, three runs at a time,
and signoff judges every row of that testbench there. The crossing takes the place of the corners that a
row names, so a row written for tt or slow alone is judged at every crossing too. The mismatch rows run
their 30 samples at each crossing. The balance core is simulated from its extracted layout (``make netlist``)
and the other blocks from their schematics, which is why signoff adds "on the schematic" to each status.

The power stage, the ramps and the PWM comparators act only inside the converter, so their shortest
testbench is the converter at 200 mA. The converter's rows also name the input and the temperature, and
signoff would run each set of conditions on its own, so the converter is held at the crossing's own VIN
and temperature and every converter row is judged on that one run. Note that the rows written for 100 mA
at 3.3 V (regulation_tt, efficiency, efficiency_stretch and control_current) are then judged at 200 mA.
enable_low covers the power stage with EN low and runs at the VIN of 3.6 V that its rows name.
error_amp_loop, ea_offset and noise cover the error amplifier, balance_offset and cmfb_loop the balance
core and the tap string, and ramp_mismatch the ramps and comparators together with the balance core.
The load step, the balance step and the converter at 30 and 100 mA are not run here.

This file is written by ``scripts/crossing_record.py`` from what each run left in ``build/crossings``
(``CROSSING/BENCH/spec/table.md``, ``spec/values.csv`` and the printed output ``CROSSING/BENCH.log``),
so it should not be edited by hand.

Runs
----

The circuits are those of commit 6c8d492. The work tree had no uncommitted changes under cells or benches.
The 40 runs took 75.7 min of wall time, and would take 200.3 min one after another.
The exit status is that of ``signoff sim``, which is 0 only when every run completed and every binding
row was met. A missed stretch row does not change it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Testbench
     - Exit
     - Rows
     - Met
     - Missed
     - Stretch missed
     - Not measured
     - Wall (s)
   * - slow_hot
     - converter
     - 0
     - 16
     - 15
     - 0
     - 1
     - 0
     - 1855
   * - slow_hot
     - enable_stop
     - 1
     - 3
     - 2
     - 1
     - 0
     - 0
     - 307
   * - slow_hot
     - power_up
     - 1
     - 2
     - 1
     - 1
     - 0
     - 0
     - 186
   * - slow_hot
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 130
   * - slow_hot
     - error_amp_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - slow_hot
     - ea_offset
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 28
   * - slow_hot
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - slow_hot
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 50
   * - slow_hot
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - slow_hot
     - ramp_mismatch
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 366
   * - fast_hot_low
     - converter
     - 0
     - 16
     - 15
     - 0
     - 1
     - 0
     - 1811
   * - fast_hot_low
     - enable_stop
     - 1
     - 3
     - 2
     - 1
     - 0
     - 0
     - 307
   * - fast_hot_low
     - power_up
     - 1
     - 2
     - 1
     - 1
     - 0
     - 0
     - 220
   * - fast_hot_low
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 141
   * - fast_hot_low
     - error_amp_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 3
   * - fast_hot_low
     - ea_offset
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 28
   * - fast_hot_low
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - fast_hot_low
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 60
   * - fast_hot_low
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - fast_hot_low
     - ramp_mismatch
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 366
   * - slow_fast_passives
     - converter
     - 0
     - 16
     - 14
     - 0
     - 2
     - 0
     - 1755
   * - slow_fast_passives
     - enable_stop
     - 1
     - 3
     - 2
     - 1
     - 0
     - 0
     - 361
   * - slow_fast_passives
     - power_up
     - 1
     - 2
     - 1
     - 1
     - 0
     - 0
     - 216
   * - slow_fast_passives
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 148
   * - slow_fast_passives
     - error_amp_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - slow_fast_passives
     - ea_offset
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 36
   * - slow_fast_passives
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - slow_fast_passives
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 70
   * - slow_fast_passives
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 6
   * - slow_fast_passives
     - ramp_mismatch
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 381
   * - fast_slow_passives
     - converter
     - 0
     - 16
     - 16
     - 0
     - 0
     - 0
     - 2068
   * - fast_slow_passives
     - enable_stop
     - 1
     - 3
     - 2
     - 1
     - 0
     - 0
     - 343
   * - fast_slow_passives
     - power_up
     - 1
     - 2
     - 1
     - 1
     - 0
     - 0
     - 177
   * - fast_slow_passives
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 131
   * - fast_slow_passives
     - error_amp_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - fast_slow_passives
     - ea_offset
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 27
   * - fast_slow_passives
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - fast_slow_passives
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 41
   * - fast_slow_passives
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - fast_slow_passives
     - ramp_mismatch
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 353

slow_hot
--------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner slow_hot -j 1 --at iload=0.2 --at temp=85 --at vin=3.0 --out build/crossings/slow_hot/converter
   signoff sim benches/crossings.toml enable_stop --corner slow_hot -j 1 --out build/crossings/slow_hot/enable_stop
   signoff sim benches/crossings.toml power_up --corner slow_hot -j 1 --out build/crossings/slow_hot/power_up
   signoff sim benches/crossings.toml enable_low --corner slow_hot -j 1 --out build/crossings/slow_hot/enable_low
   signoff sim benches/crossings.toml error_amp_loop --corner slow_hot -j 1 --out build/crossings/slow_hot/error_amp_loop
   signoff sim benches/crossings.toml ea_offset --corner slow_hot -j 1 --out build/crossings/slow_hot/ea_offset
   signoff sim benches/crossings.toml noise --corner slow_hot -j 1 --out build/crossings/slow_hot/noise
   signoff sim benches/crossings.toml balance_offset --corner slow_hot -j 1 --out build/crossings/slow_hot/balance_offset
   signoff sim benches/crossings.toml cmfb_loop --corner slow_hot -j 1 --out build/crossings/slow_hot/cmfb_loop
   signoff sim benches/crossings.toml ramp_mismatch --corner slow_hot -j 1 --out build/crossings/slow_hot/ramp_mismatch

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - converter
     - regulation_tt
     - at least -12, at most 12
     - 3.448
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 3.448
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -0.824
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 2.0626
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 2.0626
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 79.263
     - \%
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 79.263
     - \%
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.30106
     - mA
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.7268
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.7061
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 3.448
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -0.824
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 2.0626
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.7268
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vds_stress
     - at most 3
     - 2.9186
     - V
     - slow_hot code=7 iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vgs_stress
     - at most 3
     - 1.9165
     - V
     - slow_hot code=7 iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - enable_stop
     - enable_stop_off_time
     - at most 100
     - 310
     - ns
     - slow_hot iload=0.2
     - missed on the schematic
   * - enable_stop
     - enable_stop_vout_peak
     - at most 1.26
     - 1.2021
     - V
     - slow_hot iload=0.2
     - met on the schematic
   * - enable_stop
     - enable_stop_vds_peak
     - at most 3
     - 2.7297
     - V
     - slow_hot iload=0.2
     - met on the schematic
   * - power_up
     - power_up_vout_peak
     - at most 0.1
     - 0.00040096
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - power_up
     - power_up_vds_peak
     - at most 3
     - 3.1972
     - V
     - slow_hot vin=3.6
     - missed on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.3727
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.2261
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.42627
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.42739
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 100.81
     - deg
     - slow_hot
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 4.7784
     - mV
     - slow_hot, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 30.447
     - uV
     - slow_hot
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - 52.386
     - mV
     - slow_hot, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 3.5558
     - mV
     - slow_hot code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 68.942
     - deg
     - slow_hot
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     -
     - mV
     -
     - not measured

Rows that were not measured, with signoff's reason:

- ramp_mismatch vcf_error_mismatch_loop: 1 of 30 runs gave no value: at slow_hot sample 9, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.7e-09, timestep = 1.25e-21: trouble with node "ibias", tran simulation(s) aborted and 1 more; see build/crossings/slow_hot/ramp_mismatch/spec/ramp_mismatch/slow_hot_sample_9/run.log

fast_hot_low
------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner fast_hot_low -j 1 --at iload=0.2 --at temp=85 --at vin=3.0 --out build/crossings/fast_hot_low/converter
   signoff sim benches/crossings.toml enable_stop --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/enable_stop
   signoff sim benches/crossings.toml power_up --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/power_up
   signoff sim benches/crossings.toml enable_low --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/enable_low
   signoff sim benches/crossings.toml error_amp_loop --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/error_amp_loop
   signoff sim benches/crossings.toml ea_offset --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/ea_offset
   signoff sim benches/crossings.toml noise --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/noise
   signoff sim benches/crossings.toml balance_offset --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/balance_offset
   signoff sim benches/crossings.toml cmfb_loop --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/cmfb_loop
   signoff sim benches/crossings.toml ramp_mismatch --corner fast_hot_low -j 1 --out build/crossings/fast_hot_low/ramp_mismatch

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - converter
     - regulation_tt
     - at least -12, at most 12
     - 4.088
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 4.088
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -2.106
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 3.5335
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 3.5335
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 78.077
     - \%
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 78.077
     - \%
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.3207
     - mA
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.553
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.9042
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 4.088
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -2.106
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 3.5335
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.553
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vds_stress
     - at most 3
     - 2.6962
     - V
     - fast_hot_low code=7 iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vgs_stress
     - at most 3
     - 2.1281
     - V
     - fast_hot_low code=7 iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - enable_stop
     - enable_stop_off_time
     - at most 100
     - 303.4
     - ns
     - fast_hot_low iload=0.2
     - missed on the schematic
   * - enable_stop
     - enable_stop_vout_peak
     - at most 1.26
     - 1.2015
     - V
     - fast_hot_low iload=0.2
     - met on the schematic
   * - enable_stop
     - enable_stop_vds_peak
     - at most 3
     - 2.5668
     - V
     - fast_hot_low iload=0.2
     - met on the schematic
   * - power_up
     - power_up_vout_peak
     - at most 0.1
     - 0.00045293
     - V
     - fast_hot_low vin=3.6
     - met on the schematic
   * - power_up
     - power_up_vds_peak
     - at most 3
     - 3.2827
     - V
     - fast_hot_low vin=3.6
     - missed on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.4828
     - V
     - fast_hot_low vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.1254
     - V
     - fast_hot_low vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.32555
     - V
     - fast_hot_low vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.31732
     - V
     - fast_hot_low vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 90.696
     - deg
     - fast_hot_low
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 4.6499
     - mV
     - fast_hot_low, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 28.792
     - uV
     - fast_hot_low
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - 55.112
     - mV
     - fast_hot_low, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 5.1968
     - mV
     - fast_hot_low code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 53.597
     - deg
     - fast_hot_low
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     - 83.996
     - mV
     - fast_hot_low, 3sigma of 30 samples
     - met on the schematic

slow_fast_passives
------------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner slow_fast_passives -j 1 --at iload=0.2 --at temp=-20 --at vin=3.0 --out build/crossings/slow_fast_passives/converter
   signoff sim benches/crossings.toml enable_stop --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/enable_stop
   signoff sim benches/crossings.toml power_up --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/power_up
   signoff sim benches/crossings.toml enable_low --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/enable_low
   signoff sim benches/crossings.toml error_amp_loop --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/error_amp_loop
   signoff sim benches/crossings.toml ea_offset --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/ea_offset
   signoff sim benches/crossings.toml noise --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/noise
   signoff sim benches/crossings.toml balance_offset --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/balance_offset
   signoff sim benches/crossings.toml cmfb_loop --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/cmfb_loop
   signoff sim benches/crossings.toml ramp_mismatch --corner slow_fast_passives -j 1 --out build/crossings/slow_fast_passives/ramp_mismatch

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - converter
     - regulation_tt
     - at least -12, at most 12
     - 8.107
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 8.107
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -3.766
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 5.2193
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 5.2193
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 76.264
     - \%
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 76.264
     - \%
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.29415
     - mA
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.6972
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.8905
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 8.107
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -3.766
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 5.2193
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.6972
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vds_stress
     - at most 3
     - 2.7705
     - V
     - slow_fast_passives code=7 iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - top_code_vgs_stress
     - at most 3
     - 2.137
     - V
     - slow_fast_passives code=7 iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - enable_stop
     - enable_stop_off_time
     - at most 100
     - 319.06
     - ns
     - slow_fast_passives iload=0.2
     - missed on the schematic
   * - enable_stop
     - enable_stop_vout_peak
     - at most 1.26
     - 1.2033
     - V
     - slow_fast_passives iload=0.2
     - met on the schematic
   * - enable_stop
     - enable_stop_vds_peak
     - at most 3
     - 2.7815
     - V
     - slow_fast_passives iload=0.2
     - met on the schematic
   * - power_up
     - power_up_vout_peak
     - at most 0.1
     - 0.00031555
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - power_up
     - power_up_vds_peak
     - at most 3
     - 3.1005
     - V
     - slow_fast_passives vin=3.6
     - missed on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.299
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.3034
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.50355
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.5011
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 102.43
     - deg
     - slow_fast_passives
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 3.9898
     - mV
     - slow_fast_passives, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 24.054
     - uV
     - slow_fast_passives
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - 49.612
     - mV
     - slow_fast_passives, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 3.1218
     - mV
     - slow_fast_passives code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 61.632
     - deg
     - slow_fast_passives
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     -
     - mV
     -
     - not measured

Rows that were not measured, with signoff's reason:

- ramp_mismatch vcf_error_mismatch_loop: 1 of 30 runs gave no value: at slow_fast_passives sample 28, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.557e-07, timestep = 1.25e-21: trouble with node "ibias", tran simulation(s) aborted and 1 more; see build/crossings/slow_fast_passives/ramp_mismatch/spec/ramp_mismatch/slow_fast_passives_sample_28/run.log

fast_slow_passives
------------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner fast_slow_passives -j 1 --at iload=0.2 --at temp=85 --at vin=3.6 --out build/crossings/fast_slow_passives/converter
   signoff sim benches/crossings.toml enable_stop --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/enable_stop
   signoff sim benches/crossings.toml power_up --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/power_up
   signoff sim benches/crossings.toml enable_low --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/enable_low
   signoff sim benches/crossings.toml error_amp_loop --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/error_amp_loop
   signoff sim benches/crossings.toml ea_offset --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/ea_offset
   signoff sim benches/crossings.toml noise --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/noise
   signoff sim benches/crossings.toml balance_offset --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/balance_offset
   signoff sim benches/crossings.toml cmfb_loop --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/cmfb_loop
   signoff sim benches/crossings.toml ramp_mismatch --corner fast_slow_passives -j 1 --out build/crossings/fast_slow_passives/ramp_mismatch

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - converter
     - regulation_tt
     - at least -12, at most 12
     - -5.688
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - -5.688
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - 10.396
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 3.0226
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 3.0226
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 81.984
     - \%
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 81.984
     - \%
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.34129
     - mA
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.7222
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 2.3394
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - -5.688
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - 10.396
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 3.0226
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.7222
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - top_code_vds_stress
     - at most 3
     - 2.9221
     - V
     - fast_slow_passives code=7 iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - top_code_vgs_stress
     - at most 3
     - 2.5759
     - V
     - fast_slow_passives code=7 iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - enable_stop
     - enable_stop_off_time
     - at most 100
     - 275.09
     - ns
     - fast_slow_passives iload=0.2
     - missed on the schematic
   * - enable_stop
     - enable_stop_vout_peak
     - at most 1.26
     - 1.1983
     - V
     - fast_slow_passives iload=0.2
     - met on the schematic
   * - enable_stop
     - enable_stop_vds_peak
     - at most 3
     - 2.678
     - V
     - fast_slow_passives iload=0.2
     - met on the schematic
   * - power_up
     - power_up_vout_peak
     - at most 0.1
     - 0.0005069
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - power_up
     - power_up_vds_peak
     - at most 3
     - 3.2833
     - V
     - fast_slow_passives vin=3.6
     - missed on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.4757
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.1407
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.34088
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.32433
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 107.88
     - deg
     - fast_slow_passives
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 4.3289
     - mV
     - fast_slow_passives, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 28.624
     - uV
     - fast_slow_passives
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - 69.742
     - mV
     - fast_slow_passives, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 15.623
     - mV
     - fast_slow_passives code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 61.544
     - deg
     - fast_slow_passives
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     -
     - mV
     -
     - not measured

Rows that were not measured, with signoff's reason:

- ramp_mismatch vcf_error_mismatch_loop: 2 of 30 runs gave no value: at fast_slow_passives sample 7, ngspice: Error: meas failed due to missing token in; see build/crossings/fast_slow_passives/ramp_mismatch/spec/ramp_mismatch/fast_slow_passives_sample_7/run.log
