# The flow buffers the ports just before global placement, with no hook in
# between, and a buffer that belongs to no group cannot settle in the strips
# between the bands. The ports are buffered here instead, after global
# placement, so that each buffer joins its copy at once and detailed
# placement moves it into its band.
buffer_ports
source $::env(SLICE_COPIES_TCL)
