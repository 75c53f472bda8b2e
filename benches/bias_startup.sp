bias_startup: the bias block from a supply ramp, 0 -> VDD in 10 us, against its operating point
* bias has no self-biased state: every current in it is a copy of the input current IREF (a current
* into the pin, from the chip's reference), and its ladders are passive, so there is no second
* state to fall into and no start-up circuit. This bench shows that the lines follow the supply and
* the reference to the operating point, and how long they take:
*   VDD ramps from 0 to {vdd} in 10 us (0.1 .. 10.1 us; the operating point takes its DC value); IREF is a 5 uA current from VDD with a
*   100 Mohm, 1 pF source (as in benches/chain.py), so it rises with the supply.
*   The lines carry the gates of the core that they feed, as capacitors from the gate areas of the
*   schematics (estimates, thin-oxide gate ~8.5 fF/um2): IREF (the VBN line) ~180 um2 of nfet units,
*   1.5 pF; VBP ~110 um2 of pfet units, 1 pF; VCM the CMFB and detector gates, 0.5 pF; VH and VL the
*   comparators', vi_conv's and osc_cm's inputs, 0.2 pF each; plus the wire loads of spice/core.spice.
* benches/lib/settle.py (post) reads bias_startup.txt (the ramp, to 40 us) and bias_startup_dc.txt
* (the operating point at {vdd}) and prints each line's value at 40 us and at DC (vbn_v, vbn_dc_v,
* vbp_v, ... vl_dc_v), err_mv (the largest difference, signed) and settle_us: the time after the
* ramp's end until every line stays within 1 % of its DC value.

VDD vdd 0 DC {vdd} PWL(0 0 0.1u 0 10.1u {vdd})
IIREF vdd iref 5u
RIREF iref 0 100meg
CIREF iref 0 1p

xbias vdd 0 iref vbp vh vcm vl bias

* gate loads of the core (estimates above) and wire loads (spice/core.spice)
cg_iref iref 0 1.5p
cg_vbp  vbp  0 1p
cg_vcm  vcm  0 0.5p
cg_vh   vh   0 0.2p
cg_vl   vl   0 0.2p
cw_iref iref 0 20f
cw_vbp  vbp  0 20f
cw_vcm  vcm  0 20f

.save v(vdd) v(iref) v(vbp) v(vcm) v(vh) v(vl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
wrdata bias_startup_dc.txt v(iref) v(vbp) v(vcm) v(vh) v(vl)
destroy all
tran 10n 40u 0 20n uic
wrdata bias_startup.txt v(vdd) v(iref) v(vbp) v(vcm) v(vh) v(vl)
.endc
.end
