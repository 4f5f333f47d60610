# The gates of the phase outputs and of the two halves of b each drive four or five flip-flops,
# within the fanout limit, so they drive them directly. A tree of three buffers under each would
# draw power on every edge it passes and add latency that the hold repair pays for.
set_cts_config -skip_nets {phase_clock upper_clock lower_clock}
