Trim bank, attempt 4: fingered switches and shorter switch-node wiring
======================================================================

Rows: trim loss and trim stray.

The switches were drawn in fingers of 1.135 um (3, 6 and 12 fingers), so the inner drain and source strips are shared. In bits 1 and 2 the two outer strips sit on opposite sides, so the a and b junctions stay equal. Each pull-down was placed over its own bit's plate, so its wire drops straight down, and C1 was re-centred from 3.285 to 3.72 um. The change is kept beside this record as ``4_fingered_switches.patch`` (circuit/trim.spice, circuit/apcore.spice and layout/trim.py). It was run in a copy of the tree on 2026-12-21 with ``signoff run signoff/trim.toml`` (DRC 0, LVS matched, 1409 um2) and with ``signoff sim signoff/anotau.toml ac --corner C --samples 0`` at the six corners.

.. list-table:: Trim rows, extracted bank
   :header-rows: 1

   * - Row
     - Typical
     - Slow
     - Fast
     - Attempt 1, typical
   * - loss (ohm)
     - 11.34
     - 17.35
     - 8.13
     - 9.88
   * - stray (fF)
     - 15.22
     - 15.91
     - 14.59
     - 18.47

The stray fell by 3.3 fF, because the shared strips cut the switch junctions by about 40 % and the wiring is shorter, but the narrow fingers raise the on-resistance per um by about 15 % (Trim switch alone), so the loss rose. Both rows stay missed. Every locked and project row of the channel stayed met at the six corners, but the delay fell: dtau 29.6 ps at slow against 34.3 ps, Q_D 1.69 at typical against 1.84, and 33.4 ps at slow_fast_passives. The attempt was therefore not landed, and the optimizer's single-finger junction formula stays with the single-finger bank.

The bound in the design notes (Least loss and stray of the trim switch) shows why: for the range the passive crossings need, even the bare switch with no pull-down and no wiring misses both budgets at slow.
