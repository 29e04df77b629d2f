* Stand-in model card, placed by the flow tests as 7nm_TT.pm and 7nm_FF.pm of a partial kit tree.
.model nmos_rvt bsimcmg_va type = 1
+version = 107   bulkmod = 1     nfin = 1
+nseg = 5        l = 2e-08
.model pmos_rvt bsimcmg_va type = 0
+version = 107   bulkmod = 1     nfin = 1
+nseg = 5        l = 2e-08
