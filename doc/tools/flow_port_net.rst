Nets of top-level ports in OpenROAD
===================================

In the constraints, ``get_nets -of_objects [get_ports clkc]`` stopped with "unsupported object type
Port" (STA-0100). OpenSTA finds nets only from pins. The net at a top-level port carries the port's
name in the netlist that the flow writes, also after the flow buffers the port, so the constraints
take ``get_nets clkc``.
