* Fast-charge enables

* Drive bias_en and fast high through kit buffers on the load supply.
Ven bias_en_set 0 {vdd}
Xen_buffer bias_en_set 0 0 vdd_load vdd_load bias_en sky130_fd_sc_hd__buf_2
+ $ the sequencer's output buffer
Vfast fast_set 0 {vdd}
Xfast_buffer fast_set 0 0 vdd_load vdd_load fast sky130_fd_sc_hd__buf_2
+ $ the sequencer's output buffer
