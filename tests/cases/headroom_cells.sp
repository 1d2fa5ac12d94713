* Headroom hierarchy case

.subckt cell vdd vss in out w=1u
xin out in vss vss sg13_lv_nmos w={w} l=0.5u ng=1
xload out out vdd vdd sg13_lv_pmos
+ w = 2u l=1u
* xold out in vss vss sg13_hv_nmos w=1u l=1u
xres out vss vss rppd w=1u l=10u
.ends cell

.subckt pair vdd vss a b
xa vdd vss a b cell w=2u
.ends pair

.control
xnot a b c pair
.endc
