* ------------------------------------------------------------------------------
* transformers.sp  coupled-inductor models of the four transformers
* ------------------------------------------------------------------------------

* A centre-tapped winding is two halves coupled at kh, so the whole winding has
* L = 2 Lh (1 + kh). Cross couplings are given between whole windings and
* spread equally over the halves. Every winding loses omega L / q at f0 as a
* series resistance, split over its halves so the whole winding has Q = q.

* ------------------------------------------------------------------------------
* Input balun, single-ended primary, base and emitter secondaries
* ------------------------------------------------------------------------------
.subckt rodex_balun_in rfin base_a base_ct base_b emit_a emit_ct emit_b gnd
+ lp=400p lg=300p ls=200p kpg=0.7 kps=0.7 kgs=0.4 kh=0.5 q=12 f0=24g

.param lgh = {lg/(2*(1+kh))}
.param lsh = {ls/(2*(1+kh))}
.param kpgh = {kpg*sqrt((1+kh)/2)}
.param kpsh = {kps*sqrt((1+kh)/2)}
.param kgsh = {kgs*(1+kh)/2}

* primary
Lp    rfin  np    {lp}
Rp    np    gnd   {6.2832*f0*lp/q}

* base secondary, halves a and b
Lg1   base_a  ng1     {lgh}
Rg1   ng1     base_ct {6.2832*f0*lg/(2*q)}
Lg2   base_ct ng2     {lgh}
Rg2   ng2     base_b  {6.2832*f0*lg/(2*q)}

* emitter secondary, halves a and b
Ls1   emit_a  ns1     {lsh}
Rs1   ns1     emit_ct {6.2832*f0*ls/(2*q)}
Ls2   emit_ct ns2     {lsh}
Rs2   ns2     emit_b  {6.2832*f0*ls/(2*q)}

* couplings, all positive
Kg12  Lg1 Lg2  {kh}
Ks12  Ls1 Ls2  {kh}
Kpg1  Lp  Lg1  {kpgh}
Kpg2  Lp  Lg2  {kpgh}
Kps1  Lp  Ls1  {kpsh}
Kps2  Lp  Ls2  {kpsh}
Kgs11 Lg1 Ls1  {kgsh}
Kgs12 Lg1 Ls2  {kgsh}
Kgs21 Lg2 Ls1  {kgsh}
Kgs22 Lg2 Ls2  {kgsh}
.ends rodex_balun_in

* ------------------------------------------------------------------------------
* Two centre-tapped windings: interstage A, interstage B, output balun
* ------------------------------------------------------------------------------
.subckt rodex_xfmr pri_a pri_ct pri_b sec_a sec_ct sec_b
+ l1=300p l2=300p k=0.75 kh=0.5 q=12 f0=24g

.param l1h = {l1/(2*(1+kh))}
.param l2h = {l2/(2*(1+kh))}
.param kxh = {k*(1+kh)/2}

* primary, halves a and b
L11   pri_a  n11    {l1h}
R11   n11    pri_ct {6.2832*f0*l1/(2*q)}
L12   pri_ct n12    {l1h}
R12   n12    pri_b  {6.2832*f0*l1/(2*q)}

* secondary, halves a and b
L21   sec_a  n21    {l2h}
R21   n21    sec_ct {6.2832*f0*l2/(2*q)}
L22   sec_ct n22    {l2h}
R22   n22    sec_b  {6.2832*f0*l2/(2*q)}

* couplings, all positive
K1    L11 L12 {kh}
K2    L21 L22 {kh}
K11   L11 L21 {kxh}
K12   L11 L22 {kxh}
K21   L12 L21 {kxh}
K22   L12 L22 {kxh}
.ends rodex_xfmr
