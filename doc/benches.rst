Benches and measurements
========================

The benches are not built yet. Their rows stay on ``signoff/pending`` (the
``mufar:spec:*`` rows, ``no bench yet``), and the arcs and sizing items that
use their energy figure stay there too. This page holds the rules that the
benches must follow when they are written, including three that a second
review of the plan added. The cases behind those three are listed in
:doc:`design_review`.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - high_pct
     - the lowest level, in % of VDD, of any output whose expected value is 1,
       taken over the DC operating point of every input state and over the
       level at the end of every transition step. The worse of the two counts.
   * - low_pct
     - 100 minus the highest such level of any output whose expected value
       is 0, over the same DC points and step ends
   * - unsettled
     - the number of steps that end more than 1 % of VDD from their DC level
   * - delay per arc
     - 50 % of the input at the cell pin to 50 % of the output, per input,
       output and edge, worst over the side states
   * - carry_ps
     - the worst delay of the arcs from CI to CO. If any expected CI to CO
       edge does not cross 50 % within its step, carry_ps is printed as a
       value that fails its row, and the bench still prints the uncrossed
       count and every other figure.
   * - uncrossed
     - the number of arcs whose output never crosses 50 % within its step
   * - energy per transition
     - the energy from the cell's own VDD during the step, plus the energy
       that the input drivers draw from their supply, less the energy that
       the same drivers draw when they are unloaded over the same walk
   * - leakage
     - the static current of the cell's own supply at the end of each state,
       mean and worst
   * - area
     - width times 3.78 um

Why the step end counts
-----------------------

A threshold-degraded node creeps long after any practical step. Its DC level
alone overstates what the next stage sees within one step, so a swing taken
only from DC points can pass a cell whose output, in use, stops far short of
the rail. The bench therefore takes both and keeps the worse.

Why a missing edge fails carry_ps
---------------------------------

An edge that never crosses 50 % has no delay. Leaving it out of the worst case
would let the other edges pass the carry row while the carry does not switch.

Why the drivers' supply counts
------------------------------

The integral of voltage times current at an input pin returns on the falling
edge what it took on the rising one, so over a closed walk it sums to almost
zero although the driver's supply paid C V\ :sup:`2` a cycle. The energy that
the drivers draw from their own supply, less the same drivers unloaded, is
what a cell costs the stage before it.
