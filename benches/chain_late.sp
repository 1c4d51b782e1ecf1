Rancap whole chain with the step three samples later
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.param clk_cable=0.5p step_at=46.3u
.include benches/lib/chain_run.spice
.end
