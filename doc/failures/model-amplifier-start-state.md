# Model bench: amplifier outputs flipped by the start of the transient

The model bench starts its transients with uic and sets only the amplifiers' outputs to the wrong side, so that every output must move. With the double-tail amplifier every internal node then started at 0 V, and the output buffers (set_bar and reset_bar at 0 V) turned both output pull-ups on until the latch nodes had settled. This could flip an output to its final value before SAE, so no edge was seen. At fast the amplifier block then fitted t0 at 2.0 ns from a late edge, and the model's access came out 174.6% above the slice (model bench at fast, commit 9a637d5).

The bench now also starts each amplifier's internal nodes in their SAE-low state (drains, sae_bar and the buffers' outputs at VDD, latch nodes and second buffers at 0 V). At fast the error then fell to 5.5%.
