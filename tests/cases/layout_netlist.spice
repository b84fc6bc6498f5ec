* two levels
.subckt pair IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ a comment with w=9u
+ as=0.68p ad=0.68p
XMP OUT IN VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
XC OUT VSS cap_cmim w=8.165u l=8.165u
.ends pair

.subckt top A Y VDD VSS
x1 A M VDD VSS pair
x2 M Y VDD VSS pair
.ends top
