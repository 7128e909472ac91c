* slow and cold at 3.6 V, a crossing run made once outside the sign-off corners
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=3.6 vddl=1.32
