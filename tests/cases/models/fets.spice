* ======================================================================
* fets.spice  fet subcircuits, one wrapping another
* ======================================================================

.subckt  case_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mcase_nfet  d g s b case_nfet_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3
+ delvto = {0.01*mult}
.model case_nfet_model nmos
+ level = 54 version = 4.5
+ trnqsmod = 0 acnqsmod = 0
.ends case_nfet

.subckt  case_pfet_base  d g s b  mult=1
m1 d g s b case_pfet_model w=w l=l nf=nf
.model case_pfet_model pmos
+ level = 54 version = 4.5
+ trnqsmod = 0 acnqsmod = 0
.ends case_pfet_base

.subckt  case_pfet  d g s b  mult=1
rldd d d1 r = {1/w}
Xcase_pfet d1 g s b case_pfet_base l = {l} w = {w}
.ends case_pfet
