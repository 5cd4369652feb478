* ----------------------------------------------------------------------------
* coil.sp   tapped coil pair, pi-ladder model
* ----------------------------------------------------------------------------
* Model only: the kit has no inductor. Each half runs from its open end to the
* shared centre in 4 outer sections and 12 tap sections, numbered from the
* centre. Series loss sets Q = coil_q (corner parameter) at 2.96 GHz.

.subckt coil open_p open_n
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+ centre

* ---- section inductances (tap plan) ----------------------------------------
* Half the step out of band 0, the lowest-gain band, comes off that band's
* margin, so l0 is kept short.
.param l0     = 46.00p
.param l1     = 32.00p
.param l2     = 41.32p
.param l3     = 44.26p
.param l4     = 45.75p
.param l5     = 47.23p
.param l6     = 48.61p
.param l7     = 49.88p
.param l8     = 50.78p
.param l9     = 51.43p
.param l10    = 51.66p
.param l11    = 51.85p
.param louter = 576.51p
.param ltotal = 'l0+l1+l2+l3+l4+l5+l6+l7+l8+l9+l10+l11+4*louter'
.param cself  = 120f

* ---- pi section ------------------------------------------------------------
.subckt section a b lsec=10p
lsec a mid {lsec}
rsec mid b {6.2832*2.96e9*lsec/coil_q}
ca   a 0   {cself*lsec/ltotal/2}
cb   b 0   {cself*lsec/ltotal/2}
.ends section

* ---- p half ----------------------------------------------------------------
xp0  centre  tap_p0  section lsec={l0}
xp1  tap_p0  tap_p1  section lsec={l1}
xp2  tap_p1  tap_p2  section lsec={l2}
xp3  tap_p2  tap_p3  section lsec={l3}
xp4  tap_p3  tap_p4  section lsec={l4}
xp5  tap_p4  tap_p5  section lsec={l5}
xp6  tap_p5  tap_p6  section lsec={l6}
xp7  tap_p6  tap_p7  section lsec={l7}
xp8  tap_p7  tap_p8  section lsec={l8}
xp9  tap_p8  tap_p9  section lsec={l9}
xp10 tap_p9  tap_p10 section lsec={l10}
xp11 tap_p10 tap_p11 section lsec={l11}
xp12 tap_p11 outer_p1 section lsec={louter}
xp13 outer_p1 outer_p2 section lsec={louter}
xp14 outer_p2 outer_p3 section lsec={louter}
xp15 outer_p3 open_p  section lsec={louter}

* ---- n half ----------------------------------------------------------------
xn0  centre  tap_n0  section lsec={l0}
xn1  tap_n0  tap_n1  section lsec={l1}
xn2  tap_n1  tap_n2  section lsec={l2}
xn3  tap_n2  tap_n3  section lsec={l3}
xn4  tap_n3  tap_n4  section lsec={l4}
xn5  tap_n4  tap_n5  section lsec={l5}
xn6  tap_n5  tap_n6  section lsec={l6}
xn7  tap_n6  tap_n7  section lsec={l7}
xn8  tap_n7  tap_n8  section lsec={l8}
xn9  tap_n8  tap_n9  section lsec={l9}
xn10 tap_n9  tap_n10 section lsec={l10}
xn11 tap_n10 tap_n11 section lsec={l11}
xn12 tap_n11 outer_n1 section lsec={louter}
xn13 outer_n1 outer_n2 section lsec={louter}
xn14 outer_n2 outer_n3 section lsec={louter}
xn15 outer_n3 open_n  section lsec={louter}

.ends coil
