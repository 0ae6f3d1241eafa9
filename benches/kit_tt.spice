* kit models at typical, for running a bench by hand; signoff drops these lines and loads its own corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
