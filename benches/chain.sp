Rancap whole chain after a capacitance step
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.param clk_cable=0.5p step_at=40.3u
.include benches/lib/chain_run.spice
.end
