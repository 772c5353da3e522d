Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Eleven findings
(R1 to R11) were fixed in the architecture before any circuit was drawn, and four further
cases (C1 to C4) came from a second reading of the plan. The table keeps each failing case,
its severity, the fix taken and the run that covers it. A result is given only where that
run was made at the typical corner in this work; every other entry says what is still to
run. Figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
