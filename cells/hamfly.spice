* hamfly top level

.subckt hamfly VIN PGND CFP CFN SW FB VCTL AGND VREF IBIAS CLK CODE2 CODE1 CODE0 EN
xstage VIN PGND CFP CFN SW D1 D2 EN LOST1 LOST2 RUN VCTL AGND power_stage
xea FB VREF VC SUM SUM RUN IBIAS VCTL AGND error_amp
xramp1 CLK AGND RAMP1 BLANK1 LOST1 IBIAS VCTL AGND ramp
xramp2 CLK VCTL RAMP2 BLANK2 LOST2 IBIAS VCTL AGND ramp
xcmp1 VTH1 RAMP1 BLANK1 D1 IBIAS VCTL AGND pwm_comparator
xcmp2 VTH2 RAMP2 BLANK2 D2 IBIAS VCTL AGND pwm_comparator
xbal CFP CFN VIN VT13 VC VTH1 VTH2 CMC CMC IBIAS VCTL AGND balance_core
xvt VIN CODE2 CODE1 CODE0 VT13 VCTL AGND vt_string
.ends hamfly
