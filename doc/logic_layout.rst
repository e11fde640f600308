.. Written by make results (python -m bench.results) from the last sign-off run; edits here are overwritten.

The table gives the figures of bench ``flow`` in the ``signoff run`` in build/signoff/pintrel/ (signoff 1.6c, verdict OPEN, report.json written 2026-12-22 22:24 UTC), from the routed layout of the logic. The flow that made the layout took 16.1 CPU minutes. Slacks are the worst over every path group, and the word clock's slack is the worst setup slack of the paths it captures.

.. list-table:: Routed logic, stock OpenROAD flow, asap7
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 56.0 ps
     - 172.7 ps
   * - Worst hold slack
     - 15.2 ps
     - 17.4 ps
   * - Violations after detailed routing
     - 0
     - 
   * - Derate applied, early and late (slow corner)
     - 5.00%
     - 
   * - Word clock's worst setup slack (both corners)
     - 65.1 ps
     - 
   * - Cells (taps, fillers and decaps excluded)
     - 4,072
     - 
   * - Core area
     - 1478.2 um2
     - 
