Design review
=============

The findings of the reviews of the plan (R1 to R9, S1, S2, U1 to U5), of the review of the first cut
of the whole circuit (T1 to T6), and the project's own (P1 on). Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its status. "CI" is
`signoff run` on the configurations in signoff/, as `.ci/run` makes it; "crossings" is `make
crossings`, recorded in doc/records/crossings.md. A figure names its bench and says whether it comes
from the schematic or the extracted layout.

Severity: high, a row of the specification or a check fails; medium, a margin or a record is wrong and
a later change would fail a row; low, the project's form.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
@ROWS@
