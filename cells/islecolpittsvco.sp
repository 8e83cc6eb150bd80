* islecolpittsvco hard macro

* The sequencer comes from the netlist that its OpenROAD flow writes (build/flow/wake_sequencer.spice),
* which the deck includes beside this level, because it is generated.
.subckt islecolpittsvco vdd vss clk en ibias vtune bank0 bank1 bank2 bank3 outp outn ready
Xvco vdd vss ibias vtune bank0 bank1 bank2 bank3 bias_en fast outp outn vco
Xsequencer clk en bias_en fast ready vdd vss wake_sequencer
.ends islecolpittsvco
