# A planted CMFB fault that the sign-off does not count as caught

**What failed.** The first circuit fault crossed the two CMFB cells' sense inputs in
spice/biquad.spice (node 1's loop sensing node 2 and the reverse). Under it cmfb gave no value:
every one of its twelve loops lost its unity-gain crossing (the loop through the wrong node has
almost no gain), and the bench withdrew pm_deg as it must. `signoff run ... --only faults` on a
reduced configuration read "no item of spec:cmfb_pm2 went from pass to fail (error ...)": a row
with no value is an error, not a failing figure, so the fault was not caught.

**Fix.** The fault kept is a slip that leaves the loops closed and measurable:
tests/faults/cmfb_line_cap_typo.patch types the CMFB gate line's wire estimate as 5 pF for 5 fF
(build: make netlist). cmfb then reads pm_deg 15.3 deg at tt against the 55 deg row, and the same
reduced run reads "PASS faults 1 of 1". The crossed-sense patch is not kept.
