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

The circuits are those of commit 32fa747. These files under cells and benches had uncommitted changes and were run as they stood: ``benches/crossings.toml``.
The 32 runs took 22.2 min of wall time, and would take 62.5 min one after another.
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
     - 1
     - 14
     - 12
     - 1
     - 1
     - 0
     - 478
   * - slow_hot
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 81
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
     - 17
   * - slow_hot
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 3
   * - slow_hot
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 35
   * - slow_hot
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 3
   * - slow_hot
     - ramp_mismatch
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 211
   * - fast_hot_low
     - converter
     - 0
     - 14
     - 13
     - 0
     - 1
     - 0
     - 487
   * - fast_hot_low
     - enable_low
     - 1
     - 4
     - 0
     - 0
     - 0
     - 4
     - 84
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
     - 17
   * - fast_hot_low
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 3
   * - fast_hot_low
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 33
   * - fast_hot_low
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 3
   * - fast_hot_low
     - ramp_mismatch
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 252
   * - slow_fast_passives
     - converter
     - 0
     - 14
     - 13
     - 0
     - 1
     - 0
     - 556
   * - slow_fast_passives
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 102
   * - slow_fast_passives
     - error_amp_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - slow_fast_passives
     - ea_offset
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 21
   * - slow_fast_passives
     - noise
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 4
   * - slow_fast_passives
     - balance_offset
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 54
   * - slow_fast_passives
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - slow_fast_passives
     - ramp_mismatch
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 268
   * - fast_slow_passives
     - converter
     - 0
     - 14
     - 14
     - 0
     - 0
     - 0
     - 604
   * - fast_slow_passives
     - enable_low
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 110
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
     - 40
   * - fast_slow_passives
     - cmfb_loop
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 5
   * - fast_slow_passives
     - ramp_mismatch
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 228

slow_hot
--------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner slow_hot -j 1 --at iload=0.2 --at temp=85 --at vin=3.0 --out build/crossings/slow_hot/converter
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
     - 3.063
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 3.063
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -0.956
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 1.8391
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 1.8391
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 70.577
     - \%
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - missed on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 70.577
     - \%
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.29872
     - mA
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.7215
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.7097
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 3.063
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -0.956
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 1.8391
     - mV
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.7215
     - V
     - slow_hot iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.378
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.2242
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.42431
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.42208
     - V
     - slow_hot vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 99.843
     - deg
     - slow_hot
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 8.5619
     - mV
     - slow_hot, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 30.394
     - uV
     - slow_hot
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - -42.014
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
     - 69.271
     - deg
     - slow_hot
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     - -54.539
     - mV
     - slow_hot, 3sigma of 30 samples
     - met on the schematic

fast_hot_low
------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner fast_hot_low -j 1 --at iload=0.2 --at temp=85 --at vin=3.0 --out build/crossings/fast_hot_low/converter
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
     - 4.225
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 4.225
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -2.184
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 3.4923
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 3.4923
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 78.397
     - \%
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 78.397
     - \%
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.31571
     - mA
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.5472
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.9095
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 4.225
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -2.184
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 3.4923
     - mV
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.5472
     - V
     - fast_hot_low iload=0.2 temp=85.0 vin=3.0
     - met on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     -
     - V
     -
     - not measured
   * - enable_low
     - enable_low_q2
     - at most 3
     -
     - V
     -
     - not measured
   * - enable_low
     - enable_low_q3
     - at most 3
     -
     - V
     -
     - not measured
   * - enable_low
     - enable_low_q4
     - at most 3
     -
     - V
     -
     - not measured
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 89.824
     - deg
     - fast_hot_low
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 8.4587
     - mV
     - fast_hot_low, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 28.769
     - uV
     - fast_hot_low
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - -42.588
     - mV
     - fast_hot_low, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 5.1988
     - mV
     - fast_hot_low code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 53.703
     - deg
     - fast_hot_low
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     -
     - mV
     -
     - not measured

Rows that were not measured, with signoff's reason:

- enable_low enable_low_q1: 1 of 1 runs gave no value: at fast_hot_low vin=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.19411e-07, timestep = 3e-22: trouble with node "vin_b", tran simulation(s) aborted; see build/crossings/fast_hot_low/enable_low/spec/enable_low/fast_hot_low_vin_3.6/run.log
- enable_low enable_low_q2: 1 of 1 runs gave no value: at fast_hot_low vin=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.19411e-07, timestep = 3e-22: trouble with node "vin_b", tran simulation(s) aborted; see build/crossings/fast_hot_low/enable_low/spec/enable_low/fast_hot_low_vin_3.6/run.log
- enable_low enable_low_q3: 1 of 1 runs gave no value: at fast_hot_low vin=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.19411e-07, timestep = 3e-22: trouble with node "vin_b", tran simulation(s) aborted; see build/crossings/fast_hot_low/enable_low/spec/enable_low/fast_hot_low_vin_3.6/run.log
- enable_low enable_low_q4: 1 of 1 runs gave no value: at fast_hot_low vin=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.19411e-07, timestep = 3e-22: trouble with node "vin_b", tran simulation(s) aborted; see build/crossings/fast_hot_low/enable_low/spec/enable_low/fast_hot_low_vin_3.6/run.log
- ramp_mismatch vcf_error_mismatch_loop: 1 of 30 runs gave no value: at fast_hot_low sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.7e-09, timestep = 1.25e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/crossings/fast_hot_low/ramp_mismatch/spec/ramp_mismatch/fast_hot_low_sample_1/run.log

slow_fast_passives
------------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner slow_fast_passives -j 1 --at iload=0.2 --at temp=-20 --at vin=3.0 --out build/crossings/slow_fast_passives/converter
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
     - 7.063
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - 7.063
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - -3.773
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 4.1758
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 4.1758
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 77.077
     - \%
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 77.077
     - \%
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - missed on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.29228
     - mA
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.6764
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 1.8979
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - 7.063
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - -3.773
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 4.1758
     - mV
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.6764
     - V
     - slow_fast_passives iload=0.2 temp=-20.0 vin=3.0
     - met on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.305
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.299
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.49919
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.49513
     - V
     - slow_fast_passives vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 101.44
     - deg
     - slow_fast_passives
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 7.6887
     - mV
     - slow_fast_passives, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 24.039
     - uV
     - slow_fast_passives
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - -40.321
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
     - 61.936
     - deg
     - slow_fast_passives
     - met on the schematic
   * - ramp_mismatch
     - vcf_error_mismatch_loop
     - at least -100, at most 100
     - -53.304
     - mV
     - slow_fast_passives, 3sigma of 30 samples
     - met on the schematic

fast_slow_passives
------------------

The commands, from the project's root with ``.venv/bin`` first on PATH:

.. code-block:: sh

   signoff sim benches/crossings.toml converter --corner fast_slow_passives -j 1 --at iload=0.2 --at temp=85 --at vin=3.6 --out build/crossings/fast_slow_passives/converter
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
     - -4.395
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - regulation
     - at least -24, at most 24
     - -4.395
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - vcf_error
     - at least -100, at most 100
     - 10.409
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple
     - at most 10
     - 2.3864
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple_stretch
     - at most 5
     - 2.3864
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - efficiency
     - at least 75
     - 81.884
     - \%
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - efficiency_stretch
     - at least 80
     - 81.884
     - \%
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - control_current
     - at most 1
     - 0.33341
     - mA
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - switch_vds_stress
     - at most 3
     - 2.7204
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - switch_vgs_stress
     - at most 3
     - 2.3379
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic (stretch)
   * - converter
     - regulation_slow_hot
     - at least -24, at most 24
     - -4.395
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - vcf_error_slow_hot
     - at least -100, at most 100
     - 10.409
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - ripple_slow_hot
     - at most 10
     - 2.3864
     - mV
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - converter
     - switch_vds_slow_hot
     - at most 3
     - 2.7204
     - V
     - fast_slow_passives iload=0.2 temp=85.0 vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q1
     - at most 3
     - 1.4685
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q2
     - at most 3
     - 2.14
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q3
     - at most 3
     - 0.34019
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - enable_low
     - enable_low_q4
     - at most 3
     - 0.33159
     - V
     - fast_slow_passives vin=3.6
     - met on the schematic
   * - error_amp_loop
     - error_amp_phase_margin
     - at least 45
     - 107
     - deg
     - fast_slow_passives
     - met on the schematic
   * - ea_offset
     - ea_offset_mismatch
     - at least -24, at most 24
     - 8.1448
     - mV
     - fast_slow_passives, 3sigma of 30 samples
     - met on the schematic
   * - noise
     - output_noise
     - at most 60
     - 28.611
     - uV
     - fast_slow_passives
     - met on the schematic
   * - balance_offset
     - vcf_error_mismatch
     - at least -100, at most 100
     - 55.242
     - mV
     - fast_slow_passives, 3sigma of 30 samples
     - met on the schematic
   * - balance_offset
     - vcf_code_step
     - at least -50, at most 50
     - 15.628
     - mV
     - fast_slow_passives code=4
     - met on the schematic
   * - cmfb_loop
     - cmfb_phase_margin
     - at least 50
     - 61.614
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

- ramp_mismatch vcf_error_mismatch_loop: 3 of 30 runs gave no value: at fast_slow_passives sample 11, ngspice: Error: meas failed due to missing token in; see build/crossings/fast_slow_passives/ramp_mismatch/spec/ramp_mismatch/fast_slow_passives_sample_11/run.log
