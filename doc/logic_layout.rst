.. Written by make results (python -m bench.results) from the last sign-off run; edits here are overwritten.

The table gives the figures of bench ``flow`` in the ``signoff run`` in build/signoff/pintrel/ (signoff 1.6c, verdict OPEN, report.json written 2026-12-22 03:28 UTC), from the routed layout of the logic. The flow that made the layout took 38.3 CPU minutes. Slacks are the worst over every path group, and the word clock's slack is the worst setup slack of the paths it captures.

.. list-table:: Routed logic, stock OpenROAD flow, asap7
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 57.3 ps
     - 173.4 ps
   * - Worst hold slack
     - 14.9 ps
     - 19.4 ps
   * - Violations after detailed routing
     - 0
     - 
   * - Derate applied, early and late (slow corner)
     - 5.00%
     - 
   * - Word clock's worst setup slack (both corners)
     - 62.6 ps
     - 
   * - Cells (taps, fillers and decaps excluded)
     - 4,084
     - 
   * - Core area
     - 1110.1 um2
     - 
