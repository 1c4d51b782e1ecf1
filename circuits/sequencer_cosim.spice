* Sequencer through Icarus
* The logic runs in d_cosim; kit buffers on DVDD drive its outputs, so the level shifters see real edges.
.subckt sequencer_logic clk pd sclk chop az lrst pda ready dvdd vss
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
* One threshold, so the logic never sees an unknown level, whose 0-X-1 steps would count as two clock edges.
.model seq_in adc_bridge in_low=0.55 in_high=0.55 rise_delay=0.1n fall_delay=0.1n
.model seq_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n
ain [clk pd] [dclk dpd] seq_in
alogic [dclk dpd] [dsclk dchop daz dlrst dpda dready] seq_vvp
aout [dsclk dchop daz dlrst dpda dready] [rsclk rchop raz rlrst rpda rready] seq_out
xb1 sclk rsclk dvdd vss sg13g2_buf_2
xb2 chop rchop dvdd vss sg13g2_buf_2
xb3 az raz dvdd vss sg13g2_buf_2
xb4 lrst rlrst dvdd vss sg13g2_buf_2
xb5 pda rpda dvdd vss sg13g2_buf_2
xb6 ready rready dvdd vss sg13g2_buf_2
.ends sequencer_logic
