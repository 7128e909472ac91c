* slow MOS with fast resistors and capacitors, cold at 3.0 V, a crossing run made once outside the sign-off corners
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=3.0 vddl=1.08
