* hamfly on the board with its bench sources
* Needs .param vin, vdd, iload (initial load), code, vout0, vcf0, il0

.include ../cells/hamfly.spice
.include board.inc
.include settled.inc

* transient settings of every converter bench
* Maximum step 0.24 ns. With 1 ns a comparator edge could fall inside one step, and a Newton attempt
* across it ran the kit's models out of range. With 0.25 ns the clock corners (2, 248 and 500 ns apart)
* sat on the grid of maximum steps: a quiet run of such steps once ended 4e-16 s short of a corner, and
* the steps after the corner, each a tenth of that sliver, never converged (see the design notes).
.csparam tmax=0.24n
.option klu

xdut vin pgnd cfp cfn sw fb vctl agnd vref ibias clk code2 code1 code0 en hamfly

* reference and bias
vref_src vref_s 0 dc 0.8
rref vref_s vref 1k
ibias_src ibias 0 dc 10u
rbias ibias 0 10meg
cbias ibias 0 1p

* clock, first rising edge at 5 ns
.param clk_period=500n
vclk clk_s 0 pulse(0 {vdd} 5n 2n 2n {clk_period/2-2n} {clk_period})
rclk clk_s clk 50

* code and enable
.include code.inc
.param enable=1
ven en_s 0 dc {vdd*enable}
ren en_s en 1k
