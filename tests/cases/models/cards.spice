* ======================================================================
* cards.spice  two fet cards, one flag on a line of its own
* ======================================================================

.model case_nfet.1 nmos
+ level = 54 version = 4.5
+ rbodymod = 1 trnqsmod = 0 acnqsmod = 0
+ toxe = 4.148e-9

.model case_pfet.1 pmos
+ level = 54 version = 4.5
+ trnqsmod = 0
+ acnqsmod = 0
+ toxe = 4.23e-9
