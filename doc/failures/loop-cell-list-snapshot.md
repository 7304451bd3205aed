# Loop bench: a kit cell missing from its cell list

The tt loop bench run at 17:33 (build/wip/loop/sim_tt) copied
nevquad_core while its counter path used a kit sg13g2_or2_1, which the
bench's cell list did not hold, so signoff's netlist lacked it and the
transistor deck stopped at once ("unknown subckt"); the fits and the
settling run went on. The counter path now uses sg13g2_mux2_1, which is
in the list. The bench's cell list follows the kit cells its cells use;
a cell added to nevquad_core must be added there too.
