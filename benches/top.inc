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
* The mode benches stop it twice, at clock_stop1 and clock_stop2, holding it at clock_level1 and
* clock_level2 (0 or 1) until clock_resume1 and clock_resume2. A stop and its resume must fall where
* the running clock sits at the held level, so that neither makes an edge of its own. Keep every such
* time off the 0.24 ns grid of maximum steps (see the maximum step above): a resume at 2.1 us, 8750
* steps, stopped a run with "timestep too small" while the stage sat idle.
.param clk_period=500n
.param clock_stop1=1 clock_resume1=2 clock_level1=0 clock_stop2=3 clock_resume2=4 clock_level2=0
vclk clk_run 0 pulse(0 {vdd} 5n 2n 2n {clk_period/2-2n} {clk_period})
vclk_gate clk_gate 0 pwl(0 1 {clock_stop1} 1 {clock_stop1+1n} 0 {clock_resume1} 0 {clock_resume1+1n} 1
+ {clock_stop2} 1 {clock_stop2+1n} 0 {clock_resume2} 0 {clock_resume2+1n} 1)
vclk_held clk_held 0 pwl(0 {vdd*clock_level1} {clock_resume1+2n} {vdd*clock_level1} {clock_resume1+3n} {vdd*clock_level2})
bclk clk_s 0 v = v(clk_run)*v(clk_gate) + v(clk_held)*(1 - v(clk_gate))
rclk clk_s clk 50

* code and enable
.include code.inc
* EN changes from enable to enable_after at enable_change, with a 2 ns edge
.param enable=1 enable_after=1 enable_change=1
ven en_s 0 pwl(0 {vdd*enable} {enable_change} {vdd*enable} {enable_change+2n} {vdd*enable_after})
ren en_s en 1k
