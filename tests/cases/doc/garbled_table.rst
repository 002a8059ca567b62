Garbled review table
====================

The second row below has five cells where the header has six.

.. list-table:: Findings
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - The stack does not fit 1.2 V at fs_m40.
     - high
     - Headroom sum first.
     - ``make vgs``
     - Open.
   * - R2
     - A plain folded cascode gives 49 dB.
     - high
     - Gain boosting.
     - Open.
