* reference: iref pin current and output resistance over the pin's range
* ==============================================================================
* reference.sp              bench reference current against the iref pin voltage
* ==============================================================================
* A source holds the pin in place of the IP. 0.34 to 0.70 V is the range that
* the iref pin takes over the corners and supplies, and the held rows assume
* the output resistance printed here.

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_common.inc

Vpin  iref 0 0.55
Vlref lref 0 0.55

.control
set num_threads = 1
dc Vpin 0.34 0.70 0.01
let iref_ua = -i(Vpin)*1e6
meas dc iref_low_ua find iref_ua at=0.34
meas dc iref_high_ua find iref_ua at=0.70
let iref_rout_mohm = 0.36/((iref_high_ua - iref_low_ua)*1e-6)/1e6
let iref_move_pct = 100*(iref_high_ua/iref_low_ua - 1)
print iref_low_ua iref_rout_mohm iref_move_pct
.endc
.end
