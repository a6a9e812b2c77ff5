# The resizer must neither size nor remove the clock gate, because the tree is built through it.
# global_connect skips a cell marked so, so its supplies are connected with the mark lifted.
set gate [get_cells clock_gate]
unset_dont_touch $gate
global_connect
set_dont_touch $gate
