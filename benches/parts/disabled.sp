* Held enables

* Hold bias_en and fast low through kit buffers, as the reset sequencer does.
Ven bias_en_set 0 0
Xen_buffer bias_en_set 0 0 vdd_load vdd_load bias_en sky130_fd_sc_hd__buf_2
+ $ the sequencer's output buffer
Vfast fast_set 0 0
Xfast_buffer fast_set 0 0 vdd_load vdd_load fast sky130_fd_sc_hd__buf_2
+ $ the sequencer's output buffer
