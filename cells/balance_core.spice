* balance_core: 1/13 dividers, tap filters, DDA with CMFB and output clamp

.subckt balance_core CFP CFN VIN VT13 VC VTH1 VTH2 CMO CMI IBIAS VCTL AGND

* dividers, one 40k unit repeated, listed in row order (slots 01 to 39)
* Each divider has 12 units on top and one below the tap. The three bottom
* units sit in the middle of the row (19 to 21) so the three ratios share a centroid.
xu01a CFP a1 AGND rppd w=2.83e-6 l=436e-6
xu02b CFN b1 AGND rppd w=2.83e-6 l=436e-6
xu03g VIN g1 AGND rppd w=2.83e-6 l=436e-6
xu04g g1 g2 AGND rppd w=2.83e-6 l=436e-6
xu05b b1 b2 AGND rppd w=2.83e-6 l=436e-6
xu06a a1 a2 AGND rppd w=2.83e-6 l=436e-6
xu07a a2 a3 AGND rppd w=2.83e-6 l=436e-6
xu08b b2 b3 AGND rppd w=2.83e-6 l=436e-6
xu09g g2 g3 AGND rppd w=2.83e-6 l=436e-6
xu10g g3 g4 AGND rppd w=2.83e-6 l=436e-6
xu11b b3 b4 AGND rppd w=2.83e-6 l=436e-6
xu12a a3 a4 AGND rppd w=2.83e-6 l=436e-6
xu13a a4 a5 AGND rppd w=2.83e-6 l=436e-6
xu14b b4 b5 AGND rppd w=2.83e-6 l=436e-6
xu15g g4 g5 AGND rppd w=2.83e-6 l=436e-6
xu16g g5 g6 AGND rppd w=2.83e-6 l=436e-6
xu17b b5 b6 AGND rppd w=2.83e-6 l=436e-6
xu18a a5 a6 AGND rppd w=2.83e-6 l=436e-6
xu19a va13 AGND AGND rppd w=2.83e-6 l=436e-6
xu20b vb13 AGND AGND rppd w=2.83e-6 l=436e-6
xu21g vg13 AGND AGND rppd w=2.83e-6 l=436e-6
xu22a a6 a7 AGND rppd w=2.83e-6 l=436e-6
xu23b b6 b7 AGND rppd w=2.83e-6 l=436e-6
xu24g g6 g7 AGND rppd w=2.83e-6 l=436e-6
xu25g g7 g8 AGND rppd w=2.83e-6 l=436e-6
xu26b b7 b8 AGND rppd w=2.83e-6 l=436e-6
xu27a a7 a8 AGND rppd w=2.83e-6 l=436e-6
xu28a a8 a9 AGND rppd w=2.83e-6 l=436e-6
xu29b b8 b9 AGND rppd w=2.83e-6 l=436e-6
xu30g g8 g9 AGND rppd w=2.83e-6 l=436e-6
xu31g g9 g10 AGND rppd w=2.83e-6 l=436e-6
xu32b b9 b10 AGND rppd w=2.83e-6 l=436e-6
xu33a a9 a10 AGND rppd w=2.83e-6 l=436e-6
xu34a a10 a11 AGND rppd w=2.83e-6 l=436e-6
xu35b b10 b11 AGND rppd w=2.83e-6 l=436e-6
xu36g g10 g11 AGND rppd w=2.83e-6 l=436e-6
xu37g g11 vg13 AGND rppd w=2.83e-6 l=436e-6
xu38b b11 vb13 AGND rppd w=2.83e-6 l=436e-6
xu39a a11 va13 AGND rppd w=2.83e-6 l=436e-6

* tap filters, 4 x 5 pF each
* The 37k tap with 20 pF puts the pole near 215 kHz. At 430 kHz the 45 mV pp
* of on-chip CF ripple left 13 mV pp at VTH1 - VTH2, against a 10 mV limit.
xcfa1 va13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfb1 vb13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfg1 vg13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfa2 va13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfb2 vb13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfg2 vg13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfa3 va13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfb3 vb13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfg3 vg13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfa4 va13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfb4 vb13 AGND cap_cmim w=57.7e-6 l=57.7e-6
xcfg4 vg13 AGND cap_cmim w=57.7e-6 l=57.7e-6

* bias from the IBIAS unit
xmbu nbias IBIAS VCTL VCTL sg13_lv_pmos w=1u l=1u ng=1
xmbn nbias nbias AGND AGND sg13_lv_nmos w=4u l=2u ng=1 $ gm/ID 10 at L 2u, 1.25 uA/um, sg13_lv_nmos table
xmbp ptail nbias AGND AGND sg13_lv_nmos w=4u l=2u ng=1
xmbc pcasc nbias AGND AGND sg13_lv_nmos w=4u l=2u ng=1
xmtr ptail ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2 $ gm/ID 12 at L 2u, 0.42 uA/um, sg13_lv_pmos table
xmcr pcasc pcasc VCTL VCTL sg13_lv_pmos w=2.5u l=2u ng=1 $ |VGS| 0.65 at L 2u, 1.9 uA/um: cascode gate 0.25 V below the tail gate

* tail array, 5 uA per device, order 1 2 2 1 3 3 4 4 c
* The 5 uA IBIAS units run near 0.37 V overdrive; re-mirroring into these
* gm/ID 12 devices keeps the input tails below 0.25 V of drop.
xmt1a tail1m ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt2a tail2m ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt2b tail2m ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt1b tail1m ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt3a tail3 ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt3b tail3 ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt4a tail4 ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmt4b tail4 ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2
xmtc tailc ptail VCTL VCTL sg13_lv_pmos w=12u l=2u ng=2

* input tail cascodes, order 1 2 2 1
xmk1a tail1 pcasc tail1m VCTL sg13_lv_pmos w=12u l=0.5u ng=2 $ gm/ID 20 at L 0.5u, 0.4 uA/um, sg13_lv_pmos table
xmk2a tail2 pcasc tail2m VCTL sg13_lv_pmos w=12u l=0.5u ng=2
xmk2b tail2 pcasc tail2m VCTL sg13_lv_pmos w=12u l=0.5u ng=2
xmk1b tail1 pcasc tail1m VCTL sg13_lv_pmos w=12u l=0.5u ng=2

* input pair 1, VA13 against VB13
xrs1a tail1 s1a AGND rppd w=2e-6 l=184e-6 $ 24k: 10 uA tail drops 0.24 V, linear past +-150 mV
xrs1b tail1 s1b AGND rppd w=2e-6 l=184e-6
xm1a x1 va13 s1a tail1 sg13_lv_pmos w=160u l=2u ng=16 $ gm/ID 24 at L 2u, 0.05 uA/um, sg13_lv_pmos table
xm1b x2 vb13 s1b tail1 sg13_lv_pmos w=160u l=2u ng=16

* input pair 2, VG13 against VT13
xrs2g tail2 s2g AGND rppd w=2e-6 l=184e-6
xrs2t tail2 s2t AGND rppd w=2e-6 l=184e-6
xm2g x2 vg13 s2g tail2 sg13_lv_pmos w=160u l=2u ng=16
xm2t x1 VT13 s2t tail2 sg13_lv_pmos w=160u l=2u ng=16

* first-stage loads, 17.5k to AGND (X near 0.2 V keeps the VB13 device saturated when hot)
xrx1 x1 AGND AGND rppd w=4e-6 l=269e-6
xrx2 x2 AGND AGND rppd w=4e-6 l=269e-6

* second stage, sinks biased from the load midpoint
xm3a y1 x1 tail3 tail3 sg13_lv_pmos w=40u l=1u ng=4 $ gm/ID 22 at L 1u, 0.12 uA/um, sg13_lv_pmos table
xm3b y2 x2 tail3 tail3 sg13_lv_pmos w=40u l=1u ng=4
xrd2a y1 ym AGND rppd w=0.5e-6 l=820e-6 $ 426k, second-stage gain near 13
xrd2b ym y2 AGND rppd w=0.5e-6 l=820e-6
xmn3a y1 ym AGND AGND sg13_lv_nmos w=10u l=10u ng=1 $ long L for matching, |VGS| near 0.37 V
xmn3b y2 ym AGND AGND sg13_lv_nmos w=10u l=10u ng=1

* output stage, its 10 uA tail through 20k sets the clamp at 0.2 V
xm4a VTH1 y1 tail4 tail4 sg13_lv_pmos w=16u l=0.5u ng=2 $ gm/ID 22 at L 0.5u, 0.3 uA/um, sg13_lv_pmos table
xm4b VTH2 y2 tail4 tail4 sg13_lv_pmos w=16u l=0.5u ng=2
xrd3a VTH1 vmid AGND rppd w=1e-6 l=77e-6
xrd3b vmid VTH2 AGND rppd w=1e-6 l=77e-6
* The sinks are 5 % wider than twice the CMFB diode because they run at
* VDS near VC while the diode sits at its own VGS; this centres the output CM on VC.
xmn4a VTH1 CMI AGND AGND sg13_lv_nmos w=2.1u l=2u ng=1
xmn4b VTH1 CMI AGND AGND sg13_lv_nmos w=2.1u l=2u ng=1
xmn4c VTH2 CMI AGND AGND sg13_lv_nmos w=2.1u l=2u ng=1
xmn4d VTH2 CMI AGND AGND sg13_lv_nmos w=2.1u l=2u ng=1

* common-mode feedback, diode loads so that CMO is a low-impedance node
* The 30k source resistors set the loop crossover near 26 MHz, below the CMO pole. With 20k the
* margin at fast leaned on the 20 fF wire estimate at VTH1 and VTH2 and fell to 49 deg without it.
xrc1 tailc sc1 AGND rppd w=0.5e-6 l=116e-6
xrc2 tailc sc2 AGND rppd w=0.5e-6 l=116e-6
xmc1 cmd vmid sc1 tailc sg13_lv_pmos w=8u l=1u ng=1
xmc2 CMO VC sc2 tailc sg13_lv_pmos w=8u l=1u ng=1
xmd1 cmd cmd AGND AGND sg13_lv_nmos w=2u l=2u ng=1 $ gm/ID 12 at L 2u, 1.4 uA/um, sg13_lv_nmos table
xmd2 CMO CMO AGND AGND sg13_lv_nmos w=2u l=2u ng=1

.ends balance_core
