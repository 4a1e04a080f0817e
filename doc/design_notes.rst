Design notes
============

Each design failure met on the way, with its cause and the fix. Figures name
the run that showed them.

Toggle: slave keeper overwrote the master
-----------------------------------------

The first toggle never left S = 0 (ngspice transient of the toggle alone at
typical, RST at 500 kHz). At the rising edge of RST the slave's input gate
opens while its keeper gate is still closing, one inverter delay later. The
keeper was a full-size inverter that also drove the next-state node, so it
won against the master's NAND through the two gates and flipped the master.
Both keepers are now weak (0.15/1 um) and the next-state inverter is separate
from the slave keeper, so the master always wins.
