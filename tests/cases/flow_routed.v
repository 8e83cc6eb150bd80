// Small routed sequencer netlist in the form that OpenROAD writes with its supply pins
module wake_sequencer (bias_en,
    clk,
    en,
    fast,
    ready,
    VSS,
    VDD);
 output bias_en;
 input clk;
 input en;
 output fast;
 output ready;
 inout VSS;
 inout VDD;

 wire net1;
 wire net2;
 wire \state[0] ;

 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 DECAP_0_4 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _10_ (.A(en),
    .Y(net1),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(net1),
    .RESET_B(en),
    .Q(\state[0] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__buf_1 output1 (.A(\state[0] ),
    .X(bias_en),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__buf_1 output2 (.A(\state[0] ),
    .X(fast),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__buf_1 output3 (.A(\state[0] ),
    .X(ready),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 tie4 (.HI(net2),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
