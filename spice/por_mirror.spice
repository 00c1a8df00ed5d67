* ==================================================================
* por_mirror.spice
* Two cascaded 10:1 mirrors
* ==================================================================

.subckt por_mirror vdd vss nbias vcap

* NMOS master, 10 units
* 0.5/40 puts 60 nA per unit near moderate inversion (gm/Id about 11),
* so the 20 um2 unit gives about 1 % sigma against the output unit.
Xnm0  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm1  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm2  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm3  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm4  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm5  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm6  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm7  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm8  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1
Xnm9  nbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1

* NMOS output
Xnout pbias nbias vss vss  sg13_lv_nmos w=0.5u l=40u ng=1

* PMOS master, 10 units
* 0.5/50 at 6 nA per unit gives gm/Id about 14 and 0.6 % sigma. The
* long channel keeps the output flat up to vcap at 0.68 vdd.
Xpm0  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm1  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm2  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm3  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm4  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm5  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm6  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm7  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm8  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1
Xpm9  pbias pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1

* charging output
Xpout vcap  pbias vdd vdd  sg13_lv_pmos w=0.5u l=50u ng=1

.ends por_mirror
