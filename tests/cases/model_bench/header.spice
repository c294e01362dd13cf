* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1 reltol=1e-4
.temp 27
