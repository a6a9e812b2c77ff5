* the receiver's blocks
.include ../circuit/cusp_network.spice
.include ../circuit/cusp_preamp.spice
.include ../circuit/cusp_comparator.spice
.include ../circuit/cusp_core.spice
.include ../circuit/cusp_follower.spice
.include ../circuit/cusp_bias.spice
.include ../circuit/cusp_output.spice
.include ../circuit/cusp_receiver.spice
