* three fingers of one device, one with drain and source swapped, a finger of another length, dummies
.subckt cell inp inn out tail vdd gnd
X1 out inp tail vdd sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=10u l=2u pre_layout=0
X2 tail inp out vdd sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=2u pre_layout=0
X3 out inp tail vdd sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=10u l=2u pre_layout=0
X4 out inn tail vdd sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=10u l=2u pre_layout=0
X5 out inp tail vdd sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=10u l=1u pre_layout=0
Xdummy vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=10u l=2u pre_layout=0
Xr1 out gnd gnd rppd l=0.1m w=1u
Xrdummy gnd gnd gnd rppd l=0.1m w=1u
C1 out gnd 1f
C2 inp gnd 2f
.ends cell
