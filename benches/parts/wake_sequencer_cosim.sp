* Wake-up sequencer in d_cosim

* Stand in for the kit-cell sequencer under its own name, so that the macro level takes it unchanged.

.subckt wake_sequencer clk en bias_en fast ready vdd vss

* Sample the inputs at half the supply
.model sequencer_in adc_bridge (in_low={vdd/2} in_high={vdd/2})
ainputs [%vd(en vss) %vd(clk vss)] [en_d clk_d] sequencer_in

* Run the sequencer in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
asequencer [en_d clk_d] [ready_d fast_d bias_en_d] sequencer

* Convert the outputs at the supply level
.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2})
aoutputs [ready_d fast_d bias_en_d] [%vd(ready_a vss) %vd(fast_a vss) %vd(bias_en_a vss)] sequencer_out

* Drive each port from a kit buffer
xready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
+ $ drives the ready flag off the macro
xfast fast_a vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
+ $ drives the fast-charge switch gates
xbias_en bias_en_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
+ $ drives the bias enable switches

.ends wake_sequencer
