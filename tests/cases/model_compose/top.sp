* top: a deck that includes a listed leaf and a block above it
.include blocks.spice
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_short.vvp"]
xtop a b above
xdrv c d vddd 0 sg13g2_inv_2
.end
