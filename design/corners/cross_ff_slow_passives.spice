* fast MOS with slow resistors and capacitors, hot at 3.6 V, a crossing run made once outside the sign-off corners
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ff
.temp 105
.param vdd=3.6 vddl=1.32
