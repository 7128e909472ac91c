* ss_cold corner for design runs, as in the specification's corner table
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=3.0 vddl=1.08
