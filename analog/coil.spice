* ============================================================================
* coil.spice : centre-tapped 1.5 nH tank coil, pi model
* ============================================================================
* The kit has no inductor model, so this model uses plain L, R and C elements.
.subckt coil tp tn ct

* Series branches, 0.75 nH a half, Q 10 at 4 GHz
Lp  tp  xp  0.75n
Rp  xp  ct  1.885
Ln  tn  xn  0.75n
Rn  xn  ct  1.885

* Shunt capacitance to the substrate
Ctp tp  0   10f
Ctn tn  0   10f
Cct ct  0   20f
.ends coil
