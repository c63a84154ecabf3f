* supply: the supply's path to iout at code 255 in both ranges, the dac's own share and the bench reference's
* four cores on one supply with 1 V of ac on it, each at code 255 with its output held at 0.4 V, the middle of the
* compliance range. Two draw a noiseless 1 uA from their iref pin (ap_own, lfp_own), so iout follows vdd only
* through the core itself; the other two take the bench reference (ap_ref, lfp_ref), whose pin current moves with
* the pin's voltage. The reference's share is the difference of the two, taken as phasors
.include "$ROOT/spice/idac_core.spice"

.subckt bench_reference iref vdd
iref vdd rin 1u
.include reference.spice
.ends

vdd vdd 0 {vdd} ac 1
vforce force 0 0.4

* on0 to on18 high; lfp low for the action-potential cores and high for the others
xapown vdd 0 pinapown outapown 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ idac_core
xlfpown vdd 0 pinlfpown outlfpown vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ idac_core
xapref vdd 0 pinapref outapref 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ idac_core
xlfpref vdd 0 pinlfpref outlfpref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ idac_core

iapown pinapown 0 1u
ilfpown pinlfpown 0 1u
xrefap pinapref vdd bench_reference
xreflfp pinlfpref vdd bench_reference

vmapown outapown force 0
vmlfpown outlfpown force 0
vmapref outapref force 0
vmlfpref outlfpref force 0

.options klu

.control
save i(vmapown) i(vmlfpown) i(vmapref) i(vmlfpref)

* 1 V of supply, so the currents read in nA/V
ac dec 10 1 100k
let ap_own = 1e9 * mag(i(vmapown))
let lfp_own = 1e9 * mag(i(vmlfpown))
let ap_total = 1e9 * mag(i(vmapref))
let lfp_total = 1e9 * mag(i(vmlfpref))
let ap_reference = 1e9 * mag(i(vmapref) - i(vmapown))
let lfp_reference = 1e9 * mag(i(vmlfpref) - i(vmlfpown))

meas ac ap_own_10hz_nav find ap_own at=10
meas ac ap_own_1khz_nav find ap_own at=1k
meas ac ap_own_10khz_nav find ap_own at=10k
meas ac lfp_own_10hz_nav find lfp_own at=10
meas ac lfp_own_1khz_nav find lfp_own at=1k
meas ac lfp_own_10khz_nav find lfp_own at=10k
meas ac ap_total_1khz_nav find ap_total at=1k
meas ac lfp_total_1khz_nav find lfp_total at=1k
meas ac ap_reference_1khz_nav find ap_reference at=1k
meas ac lfp_reference_1khz_nav find lfp_reference at=1k

* the worse range of each frequency
let own_1khz_nav = (ap_own_1khz_nav + lfp_own_1khz_nav + abs(ap_own_1khz_nav - lfp_own_1khz_nav)) / 2
let own_10khz_nav = (ap_own_10khz_nav + lfp_own_10khz_nav + abs(ap_own_10khz_nav - lfp_own_10khz_nav)) / 2
print own_1khz_nav own_10khz_nav
print ap_own_10hz_nav ap_own_1khz_nav ap_own_10khz_nav lfp_own_10hz_nav lfp_own_1khz_nav lfp_own_10khz_nav
print ap_total_1khz_nav ap_reference_1khz_nav lfp_total_1khz_nav lfp_reference_1khz_nav
wrdata supply.txt ap_own lfp_own ap_total lfp_total
.endc
.end
