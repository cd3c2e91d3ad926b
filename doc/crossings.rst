Crossings of the specification's ranges
=======================================

The specification's corners (tt, slow and fast) hold the process, the passives, the control rail, the
input voltage and the temperature together. The ranges also allow the combinations between them,
so before the corners count as closed we run each block's shortest testbench once at four
crossings, outside CI. Every figure below comes from the schematic (signoff sim --schematic),
and is judged against the row of the specification or of the project that uses it. A row is
judged at every crossing where its bench and its operating point (its at) match the run, whatever
corners it names, because no crossing is one of the specification's corners.

This file is written by make crossings from the runs, so it should not be edited by hand.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors
     - Capacitors
     - VCTL (V)
     - Temperature (C)
     - VIN (V)
   * - slow_hot
     - ss
     - wcs
     - wcs
     - 1.08
     - 85
     - 3.0
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.08
     - 85
     - 3.0
   * - slow_fast_passives
     - ss
     - bcs
     - bcs
     - 1.08
     - -20
     - 3.0
   * - fast_slow_passives
     - ff
     - wcs
     - wcs
     - 1.32
     - 85
     - 3.6

The power stage, the ramps and the PWM comparators act only inside the converter, so their
shortest testbench is the converter at 200 mA. Each block is run by these testbenches:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks
     - Set by the run
   * - converter
     - power_stage, ramp, pwm_comparator
     - iload = 0.2
   * - enable_low
     - power_stage
     - vin = 3.6
   * - error_amp_loop
     - error_amp
     -
   * - ea_offset
     - error_amp
     -
   * - noise
     - error_amp
     -
   * - balance_offset
     - balance_core, vt_string
     -
   * - cmfb_loop
     - balance_core, vt_string
     -

The load step, the balance step and the converter at 30 and 100 mA are not run here.
The mismatch rows (ea_offset_mismatch, vcf_error_mismatch) bound the spread of 30 samples, and
we run no samples here, so their figure below is the offset without mismatch. Meeting the limit
is then necessary but not sufficient. enable_low runs at VIN 3.6 V, the operating point of its
rows, at every crossing.

Runs
----

The circuits are those of commit fe1a075.
The work tree had uncommitted changes to these files under cells and benches, which were run as
they stood: ``cells/balance_core.spice``, ``benches/crossings.toml``.

The whole run took 17.0 min of wall time with 3 runs at once, and 36.8 min of ngspice CPU time over 28 runs that printed their cost.
The configuration that the runs use is written to build/crossings/crossings.toml. It takes the
cells, SPICE settings and testbenches of the project's configuration and none of its rows, and
includes the crossing corners from benches/crossings.toml.

Summary
-------

These runs failed or missed a row:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Blocks
     - Failure
   * - slow_hot
     - converter
     - power_stage, ramp, pwm_comparator
     - row regulation missed: -78.515 mV against -24 to 24
   * - slow_hot
     - converter
     - power_stage, ramp, pwm_comparator
     - row ripple missed: 54.01 mV against at most 10
   * - fast_hot_low
     - converter
     - power_stage, ramp, pwm_comparator
     - row regulation missed: -28.481 mV against -24 to 24
   * - fast_hot_low
     - converter
     - power_stage, ramp, pwm_comparator
     - row switch_vds_stress missed: 3.0254 V against at most 3
   * - slow_fast_passives
     - converter
     - power_stage, ramp, pwm_comparator
     - row ripple missed: 27.939 mV against at most 10
   * - slow_fast_passives
     - converter
     - power_stage, ramp, pwm_comparator
     - row switch_vds_stress missed: 3.1149 V against at most 3

The worst figure of each row over the crossings, and the crossings where a failed run left it unjudged:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Crossing
     - Status
     - Not judged at
   * - regulation
     - -24 to 24
     - -78.515
     - mV
     - slow_hot
     - missed
     -
   * - ripple
     - at most 10
     - 54.01
     - mV
     - slow_hot
     - missed
     -
   * - ripple_stretch (stretch)
     - at most 5
     - 54.01
     - mV
     - slow_hot
     - missed
     -
   * - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - 3.1149
     - V
     - slow_fast_passives
     - missed
     -
   * - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - 2.3402
     - V
     - fast_slow_passives
     - met
     -
   * - enable_low_q1
     - at most 3
     - 1.4848
     - V
     - fast_slow_passives
     - met
     -
   * - enable_low_q2
     - at most 3
     - 2.3003
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q3
     - at most 3
     - 0.5004
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q4
     - at most 3
     - 0.49923
     - V
     - slow_fast_passives
     - met
     -
   * - error_amp_phase_margin
     - at least 45
     - 89.362
     - deg
     - fast_hot_low
     - met
     -
   * - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - 1.193
     - mV
     - slow_hot
     - met
     -
   * - output_noise (named for tt and slow)
     - at most 60
     - 30.134
     - uV
     - slow_hot
     - met
     -
   * - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - 12.646
     - mV
     - fast_slow_passives
     - met
     -
   * - cmfb_phase_margin
     - at least 50
     - 57.529
     - deg
     - fast_hot_low
     - met
     -

slow_hot
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/slow_hot/converter``
     - 0
     - 437
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_hot/enable_low``
     - 0
     - 41
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/balance_offset``
     - 0
     - 2
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - ramp_low
     - 0.17385
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.43587
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1215
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.05401
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.668
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.6029
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.7393
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.24319
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.0003046
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00028204
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1534
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.0994
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.5888
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.7937
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.991
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.9027
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 1.232
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -78.515
     - mV
     - regulation
     - -24 to 24
     - missed
   * - converter
     - ripple_mvpp
     - 54.01
     - mV
     - ripple
     - at most 10
     - missed
   * - converter
     - ripple_mvpp
     - 54.01
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 168.03
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - 136.39
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 105.43
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.030755
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.29698
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.014939
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.1689
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.851
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.1215
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 0.026162
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 0.15079
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.8796
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.681
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.587
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.1689
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.8796
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8076
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 2.1141
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 1.2019
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 2.2168
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.3844
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.2219
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.42203
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.41564
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2155
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.41564
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8172
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.2661
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 1.2019
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 2.2168
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.1914e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -80.551
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 12.991
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 82.137
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 99.449
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.1914
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2012
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -146.73
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 1.193
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 146.73
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 30.134
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 20.089
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5018
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.7501
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 1.81
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 1.81
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 22.752
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 1.8702e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -106.1
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 3.3721
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.012975
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 73.904
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 18.702
     - MHz
     -
     -
     - no row here

fast_hot_low
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/fast_hot_low/converter``
     - 0
     - 511
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_hot_low/enable_low``
     - 0
     - 43
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/balance_offset``
     - 0
     - 1
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - ramp_low
     - 0.13161
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.45604
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1715
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0085488
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.477
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.5083
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4531
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.35408
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00031905
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00029542
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1721
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1745
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.5232
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.4558
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.987
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.2329
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.75682
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -28.481
     - mV
     - regulation
     - -24 to 24
     - missed
   * - converter
     - ripple_mvpp
     - 8.5488
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 8.5488
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - -22.969
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -55.146
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 59.63
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - -0.038537
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.31124
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.015819
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.9043
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6624
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 3.0254
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.8812
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.7965
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.8711
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.9026
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.4638
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 3.0254
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - missed
   * - converter
     - switch_vgs_peak_v
     - 1.8812
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8069
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.886
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 1.2
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 2.1058
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.471
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1221
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.32229
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.32906
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1289
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.32906
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8103
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.1957
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 1.2
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 2.1058
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.8476e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -90.638
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 12.89
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 84.272
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 89.362
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.8476
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2011
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -216.14
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 1.118
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 216.14
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 28.374
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 18.916
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5033
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.0717
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 3.271
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 3.271
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 13.933
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.5714e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -122.47
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 4.3303
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.010705
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 57.529
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 25.714
     - MHz
     -
     -
     - no row here

slow_fast_passives
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/slow_fast_passives/converter``
     - 0
     - 513
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_fast_passives/enable_low``
     - 0
     - 42
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/balance_offset``
     - 0
     - 1
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - ramp_low
     - 0.12781
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.45391
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.2043
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.027939
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.5061
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.5034
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.5107
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.25063
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00029314
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00027143
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.2195
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1929
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.4811
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.4987
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.9908
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.1659
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.65953
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - 4.307
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 27.939
     - mV
     - ripple
     - at most 10
     - missed
   * - converter
     - ripple_mvpp
     - 27.939
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 6.132
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - 7.285
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 79.395
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - -0.052451
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.2872
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.015768
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.7806
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6522
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 3.1149
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.8041
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 2.0447
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.5785
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.687
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.5129
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 3.1149
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - missed
   * - converter
     - switch_vgs_peak_v
     - 1.8041
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8094
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 2.3356
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 1.2037
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 2.2916
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.3009
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.3003
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.5004
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.49923
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2991
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.49923
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8211
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.3356
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 1.2038
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 2.2916
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 4.0075e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -78.827
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 17.571
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 84.403
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 101.17
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 4.0075
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2004
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -300.71
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 0.444
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 300.71
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 23.699
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 15.799
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5014
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.9346
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 1.381
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 1.381
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 25.15
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.699e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -114.4
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 4.0121
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.010475
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 65.598
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 26.99
     - MHz
     -
     -
     - no row here

fast_slow_passives
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/fast_slow_passives/converter``
     - 0
     - 585
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_slow_passives/enable_low``
     - 0
     - 46
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/balance_offset``
     - 0
     - 1
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - ramp_low
     - 0.15975
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.43409
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1929
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0053606
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.808
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.8081
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.808
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.30746
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00039272
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00029752
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1903
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.195
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.7985
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.7983
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 3.5906
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.4066
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.59862
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -7.068
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 5.3606
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 5.3606
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 8.027
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -0.135
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 80.36
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.010954
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.31207
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.014541
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.6763
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.9177
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.726
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.9973
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 2.015
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 2.3402
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 2.2113
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.7065
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.726
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 2.3402
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8059
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.9447
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 1.2
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 2.0827
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.4848
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1314
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.33158
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.31531
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1151
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.31532
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8102
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.1976
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 1.2
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 2.0827
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.8785e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -73.251
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 28.958
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 81.567
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 106.75
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.8785
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2008
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -326.2
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 0.822
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 326.2
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 28.324
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 18.883
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.8126
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.9929
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 12.646
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 12.646
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 25.908
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.2561e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -112.06
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 3.3225
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.0095577
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 67.94
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 22.561
     - MHz
     -
     -
     - no row here
