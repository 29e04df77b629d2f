* Small BSIM-CMG card for the PHIG reader and copier

** nfet: phig on a + line among other pairs
.model nfet bsimcmg_va type = 1 
************************************************************
*                         general                          *
************************************************************
+bulkmod = 1               igcmod  = 1               igbmod  = 0             
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.372           epsrox  = 3.9           
+tfin=6.5e-009 hfin= 3.2e-008

** pfet: PHIG in capitals on the .model line
.model pfet bsimcmg_va type = -1 PHIG=4.8108
+bulkmod = 1
+phigl = 0.1   phig1 = 0.2

** nophig: no phig at all, only look-alike names
.model nophig bsimcmg_va type = 1
+bulkmod = 1   phigl = 0.1   xphig = 4.4

** twophig: phig twice
.model twophig bsimcmg_va type = 1
+phig = 4.372   bulkmod = 1
+phig = 4.4

** twice: defined twice
.model twice bsimcmg_va type = 1
+phig = 4.372
.model twice bsimcmg_va type = 1
+phig = 4.4

** garbled: phig with no value
.model garbled bsimcmg_va type = 1
+bulkmod = 1   phig =

** notnumber: phig given as an expression
.model notnumber bsimcmg_va type = 1
+phig = {phig_n}

** stray: a statement inside the block
.model stray bsimcmg_va type = 1
+phig = 4.372
.param phig_n = 4.372

** notype: no type
.model notype bsimcmg_va
+phig = 4.372
