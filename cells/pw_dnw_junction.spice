* ============================================================================
* pw_dnw_junction.spice    Isolated p-well to deep n-well junction
* ============================================================================
* Copy of the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (combined
* models, continuous/models_diodes.spice) with every parameter as there,
* including the corner's sw_pw_dnw_cj in cj, cjsw and bv, except rs, which is
* 0 here. The kit's rs gives about 1e-11 Ohm at the areas of this design, and
* that branch of about 6e10 S leaves microamps of rounding error in KCL at the
* well's node and stalls transients once the junction conducts. M1's wells in
* tia.spice and the PB follower's well in bias.spice use it.

.subckt pw_dnw_junction a c area=1 perim=1
D1 a c pw_dnw_junction_diode area={area} pj={perim}
.model pw_dnw_junction_diode d
+ level = 3       tlevc = 1        area = 1e12
+ cj    = {sw_pw_dnw_cj*1e-12}                 mj   = 0.33982   pb  = 0.58758
+ cjsw  = {3.743e-010*1e-6*sw_func_pw_dnw_cj}  mjsw = 0.23357   php = 0.5348
+ cta   = 0.0016157  ctp  = 0.0008  tpb = 0.0025003  tphp = 0.001675
+ js    = 1.4693e-017  jsw = 7.41e-018  n = 1.0791  rs = 0
+ ik    = {2.08e-009/1e-12}  ikr = 0
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}  ibv = 0.00106
+ trs   = 0       eg    = 1.17     xti  = 3.0      tref = 30
+ tcv   = 0       gap1  = 0.000473 gap2 = 1110
+ ttt1  = 0       ttt2  = 0        tm1  = 0        tm2  = 0
+ lm    = 0       lp    = 0        wm   = 0        wp   = 0
+ xm    = 0       xoi   = 10000    xom  = 10000    xp   = 0      xw = 0
.ends pw_dnw_junction
