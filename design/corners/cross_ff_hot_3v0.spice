* fast and hot at 3.0 V, a crossing run made once outside the sign-off corners
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 105
.param vdd=3.0 vddl=1.08
