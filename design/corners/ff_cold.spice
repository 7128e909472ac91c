* ff_cold corner for design runs, as in the specification's corner table
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp -40
.param vdd=3.6 vddl=1.32
