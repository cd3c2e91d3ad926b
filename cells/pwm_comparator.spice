* hamfly PWM comparator, continuous time, PMOS input

.subckt pwm_comparator INP INN BLANK OUT IBIAS VCTL AGND

* tail, six IBIAS units (30 uA)
xtail tail IBIAS VCTL VCTL sg13_lv_pmos w=6u l=1u ng=6

* input pair, wide for a low VSG at 0.5 V inputs (1.5 uA/um at L 0.25u, gm/ID 13 to 20 between the L 0.5u and 0.13u points of the sg13_lv_pmos table)
xinp diode INP tail tail sg13_lv_pmos w=10u l=0.25u ng=2
xinn stage1 INN tail tail sg13_lv_pmos w=10u l=0.25u ng=2

* mirror load, stage1 sits near 0.36 V (6 uA/um at L 0.25u, gm/ID 12 at the L 0.5u point of the sg13_lv_nmos table)
xload1 diode diode AGND AGND sg13_lv_nmos w=2.5u l=0.25u ng=1
xload2 stage1 diode AGND AGND sg13_lv_nmos w=2.5u l=0.25u ng=1

* second stage, 30 uA
* The gain device is narrower than the load density calls for. This nulls the systematic offset at 0.26 V (0.15 mV), which is worth 3 ns of delay on the 0.6 mV/ns ramp.
xgain stage2 stage1 AGND AGND sg13_lv_nmos w=4u l=0.25u ng=1
xsrc stage2 IBIAS VCTL VCTL sg13_lv_pmos w=6u l=1u ng=6

* output buffer, tapered
* The ramp now sweeps through VTH at its 40 mV/ns reset edge, and the gain stage then slews at about
* 1.3 V/ns. 45 fF holds the first inverter's edge near 1.5 V/ns, so that one transient step cannot flip
* the whole buffer and the power-stage logic behind it at once (see the design notes).
xinv1n buf1 stage2 AGND AGND sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1p buf1 stage2 VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1
xcbuf1 buf1 AGND cap_cmim w=5.5e-6 l=5.5e-6
xinv2n buf2 buf1 AGND AGND sg13_lv_nmos w=1u l=0.13u ng=1
xinv2p buf2 buf1 VCTL VCTL sg13_lv_pmos w=2u l=0.13u ng=1
* last stage is a NOR with BLANK from the ramp, which holds OUT low for the ramp's minimum off time
* series pmos at twice the inverter's width keep the rising edge
xinv3n OUT buf2 AGND AGND sg13_lv_nmos w=2u l=0.13u ng=1
xblankn OUT BLANK AGND AGND sg13_lv_nmos w=2u l=0.13u ng=1
xblankp nor1 BLANK VCTL VCTL sg13_lv_pmos w=8u l=0.13u ng=2
xinv3p OUT buf2 nor1 VCTL sg13_lv_pmos w=8u l=0.13u ng=2

* estimated wire load
cwire_out OUT AGND 20f
.ends pwm_comparator
