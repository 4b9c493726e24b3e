Headroom pick case: two toy OTAs whose devices sit at set drain voltages

.subckt toy_ota vdd d1 d2 d3 d4 d5 d6 d7 d8 d9
Vg g 0 0.55
Vgp gp 0 0.65
XM1 d1 g 0 0 sg13_lv_nmos w=2u l=1u ng=1
XM2 d2 g 0 0 sg13_lv_nmos w=2u l=1u ng=1
XM3 d3 g 0 0 sg13_lv_nmos w=2u l=1u ng=1
XM4 d4 g 0 0 sg13_lv_nmos w=2u l=1u ng=1
XM5 d5 gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM6 d6 gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM7 d7 gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM8 d8 gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM9 d9 g 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ends toy_ota

Vdd vdd 0 1.2
xota1 vdd a1 a2 a3 a4 a5 a6 a7 a8 a9 toy_ota
xota2 vdd b1 b2 b3 b4 b5 b6 b7 b8 b9 toy_ota
{sources}
{lists}

.control
setplot const
let headroom = vector(5) * 0 + 1
op
{margins}
.endc
.include benches/headroom.ctl
.control
{second}
op
{margins}
.endc
.include benches/headroom.ctl
.control
{results}
.endc
.end
