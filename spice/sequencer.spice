.subckt sequencer vddl vss test tclk in_window tmode tdata pass done

* d_cosim takes each list most significant bit first
abridge_in [in_window tclk test] [window_d clock_d test_d] sequencer_in
alogic [window_d clock_d test_d] [done_d pass_d tdata_d tmode_d] sequencer_logic
abridge_out [done_d pass_d tdata_d tmode_d] [done pass tdata tmode] sequencer_out

* thresholds and edges of an sg13g2 standard cell at vddl
.model sequencer_in adc_bridge in_low={0.35 * vddl} in_high={0.65 * vddl} rise_delay=50p fall_delay=50p
.model sequencer_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5 * vddl} t_rise=150p t_fall=150p

.ends sequencer
