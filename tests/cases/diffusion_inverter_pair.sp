* two inverters in series, every diffusion net carried
.subckt pair vdd vss a y
N1 m a vdd vdd pmos_lvt l=21n nfin=3
N2 m a vss vss nmos_lvt l=21n nfin=2
N3 y m vdd vdd pmos_lvt l=21n
+ nfin=4
N4 y m s vss nmos_lvt l=21n nfin=4
N5 s vdd vss vss nmos_lvt l=21n nfin=4  $ foot
Cj1 m vss {5*cjfin}
Cj2 y vss {8*cjfin}
Cj3 s vss {8*cjfin}
Cw1 m vss {cwire}
.ends pair
