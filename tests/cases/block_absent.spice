deck that calls a subcircuit no netlist defines
vsupply supply 0 1
xabsent supply 0 absent_block
.control
set num_threads=1
op
.endc
.end
