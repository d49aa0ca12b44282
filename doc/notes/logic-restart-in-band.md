# A restart during BAND kept the old band search

A write of a new N and split while the band search ran left the logic in FAIL with cause 2, in the
RTL testbench pll_logic_tb (case "19 = 10 + 9 written during BAND", behavioural plant).

## Cause

Each part was enabled by its state alone. A restart from BAND goes to BAND again, so the band search
never saw its enable fall. It went on with the old target and the counts it had, and its stale result
was taken for the new one. The same held for a count left running in the prescaler counter when a
restart came during FLL: the band search's first start found the counter busy and could take the old
count as its own.

## Fix

pll_logic now keeps every part disabled for one cycle after any state change and after every restart,
and the prescaler counter, whose enable includes this, is reset with its prescaler domain. The
testbench keeps the case and adds a restart in the middle of an FLL count.
