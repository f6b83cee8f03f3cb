* fingers of one device, one turned round and one with its own junctions, and a device of its own
.subckt pair A B C D VDD VSS
X0 A B C VDD sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.3u pre_layout=0
X1 C B A VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=5u w=5u l=0.3u pre_layout=0
X2 A B C VDD sg13_lv_pmos ad=1p pd=5u as=3p ps=7u w=5u l=0.3u pre_layout=0
X3 D B C VDD sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.3u pre_layout=0
C0 A VSS 1.5f
.ends pair
