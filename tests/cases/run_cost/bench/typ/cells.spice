.subckt pair in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
+ m=1
* xq out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xc out vss cap_cmim w=2u l=2u
.ends pair

.subckt buf in out vdd vss
xi mid in vdd vss inv
xo out mid vdd vss inv
.ends buf

.subckt inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends inv

.subckt inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends inv
