model_op: the operating point of the model bench's loop deck in phi1, as a starting guess for its sweeps
* Run by benches/model.py before benches/model_cells.sp (header and netlist put after this title line). The loop
* deck's operating point needs gmin stepping from scratch (about 8 s each time at tt); model.py turns this one's node
* voltages into .nodeset lines (nodeset.inc), after which every operating point of model_cells.sp converges
* directly. A nodeset is only the first guess of each solution, so the results do not depend on it.
.include $ROOT/benches/model_loop.inc
.control
set num_threads=1
op
print all > nodes.txt
.endc
.end
