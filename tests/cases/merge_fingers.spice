* two fingers of one device, drain and source swapped in the second, a third of another length,
* a fourth of another finger width, and a capacitor
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.5u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
C0 A VSS 1.5f
.ends pair
