edemix switch drivers

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1
.param tedge=100p

* Simulator settings
* Hold the relative tolerance at 1e-4 and the step under 5 ps, so a crossing
* time is read to well under a picosecond against a 50 ps budget.
.option reltol=1e-4

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice

* Supplies
VDDA SUPA 0 {vdd}
RDDA SUPA VDDA 0.5
VDDD SUPD 0 {vddd}
RDDD SUPD VDDD 0.5

* Sense the switch block's own supply currents
VSENSEA VDDA VDDASW 0
VSENSED VDDD VDDDSW 0

* Reference and range pin
IREF VDDA IREF 100u
RREF VDDA IREF 10meg
VRANGE RANGESRC 0 {range_high*vddd}
RRANGE RANGESRC RANGE 1k

* Bits through the kit buffers
* Set A (V0, V3, W1, W2) toggles at every event from 10 ns to 60 ns. Set B (V1, V2,
* W0, W3) rises and falls with it at 10 ns and 20 ns, then moves against it at 40 ns
* and 50 ns, so each weight sees its own edge beside the opposite one.
VB0 BS0 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 30n 0 {30n+tedge} {vddd} 40n {vddd} {40n+tedge} 0 50n 0 {50n+tedge} {vddd} 60n {vddd} {60n+tedge} 0)
RB0 BS0 BI0 1k
XBUF0 D0 BI0 VDDD 0 sg13g2_buf_1
VB1 BS1 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 40n 0 {40n+tedge} {vddd} 50n {vddd} {50n+tedge} 0)
RB1 BS1 BI1 1k
XBUF1 D1 BI1 VDDD 0 sg13g2_buf_1
VB2 BS2 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 40n 0 {40n+tedge} {vddd} 50n {vddd} {50n+tedge} 0)
RB2 BS2 BI2 1k
XBUF2 D2 BI2 VDDD 0 sg13g2_buf_1
VB3 BS3 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 30n 0 {30n+tedge} {vddd} 40n {vddd} {40n+tedge} 0 50n 0 {50n+tedge} {vddd} 60n {vddd} {60n+tedge} 0)
RB3 BS3 BI3 1k
XBUF3 D3 BI3 VDDD 0 sg13g2_buf_1
VB4 BS4 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 40n 0 {40n+tedge} {vddd} 50n {vddd} {50n+tedge} 0)
RB4 BS4 BI4 1k
XBUF4 D4 BI4 VDDD 0 sg13g2_buf_1
VB5 BS5 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 30n 0 {30n+tedge} {vddd} 40n {vddd} {40n+tedge} 0 50n 0 {50n+tedge} {vddd} 60n {vddd} {60n+tedge} 0)
RB5 BS5 BI5 1k
XBUF5 D5 BI5 VDDD 0 sg13g2_buf_1
VB6 BS6 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 30n 0 {30n+tedge} {vddd} 40n {vddd} {40n+tedge} 0 50n 0 {50n+tedge} {vddd} 60n {vddd} {60n+tedge} 0)
RB6 BS6 BI6 1k
XBUF6 D6 BI6 VDDD 0 sg13g2_buf_1
VB7 BS7 0 PWL(0 0 10n 0 {10n+tedge} {vddd} 20n {vddd} {20n+tedge} 0 40n 0 {40n+tedge} {vddd} 50n {vddd} {50n+tedge} 0)
RB7 BS7 BI7 1k
XBUF7 D7 BI7 VDDD 0 sg13g2_buf_1

* Estimate the bit wires
CD0 D0 0 5f ; 50 um at 0.1 fF/um, as in the core
CD1 D1 0 5f ; 50 um at 0.1 fF/um, as in the core
CD2 D2 0 5f ; 50 um at 0.1 fF/um, as in the core
CD3 D3 0 5f ; 50 um at 0.1 fF/um, as in the core
CD4 D4 0 5f ; 50 um at 0.1 fF/um, as in the core
CD5 D5 0 5f ; 50 um at 0.1 fF/um, as in the core
CD6 D6 0 5f ; 50 um at 0.1 fF/um, as in the core
CD7 D7 0 5f ; 50 um at 0.1 fF/um, as in the core

* Bias mirror, one slice and its switches
XBIAS IREF RANGE VBN VBC VDDA 0 edemix_bias
XSLICE VBN VBC IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 0 edemix_slice
XDECN VBN 0 cap_cmim w=36u l=36u ; decoupling as in the core
XDECC VBC 0 cap_cmim w=36u l=36u ; decoupling as in the core
CIV0 IV0 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV1 IV1 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV2 IV2 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV3 IV3 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW0 IW0 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW1 IW1 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW2 IW2 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW3 IW3 0 6f ; 60 um of Metal2 to the switch block, as in the core
XSWITCH D0 D1 D2 D3 D4 D5 D6 D7 IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 OUTP OUTN VDDASW VDDDSW 0 edemix_switch

* Loads and next stage
XLOAD OUTP OUTN VDDA edemix_load
COUTP OUTP 0 40f ; output wire, 350 um at 0.11 fF/um
COUTN OUTN 0 40f ; output wire, 350 um at 0.11 fF/um
CNEXTP OUTP 0 1p
CNEXTN OUTN 0 1p

* Keep the bits, gates, largest tails and block supplies
.save v(SUPD) v(BI0) v(BI1) v(BI2) v(BI3) v(BI4) v(BI5) v(BI6) v(BI7)
.save v(xswitch.gp0) v(xswitch.gp1) v(xswitch.gp2) v(xswitch.gp3) v(xswitch.gp4) v(xswitch.gp5) v(xswitch.gp6) v(xswitch.gp7)
.save v(xswitch.gn0) v(xswitch.gn1) v(xswitch.gn2) v(xswitch.gn3) v(xswitch.gn4) v(xswitch.gn5) v(xswitch.gn6) v(xswitch.gn7)
.save v(IV3) v(IW3) i(VSENSEA) i(VSENSED)

.control
set num_threads=1

echo drivers: transient of 70 ns
tran 1p 70n 0 5p

* Take the bit threshold from the logic supply
meas tran vddd_level avg v(SUPD) from=1n to=9n
let half = vddd_level / 2

* Time every steer from its bit
* A bit's edge is timed where its buffer input crosses half of VDDD, and its steer
* where GP and GN of its pair first cross after that. Set A has six edges, set B four.
* The steer's width, for the model, is the time GP - GN takes from -0.2 V to
* 0.2 V, the range over which the pair moves its current.
echo drivers: timing the gate crossings
foreach bit 0 1 2 3 4 5 6 7
  let gate_difference$bit = v(xswitch.gp$bit) - v(xswitch.gn$bit)
end
let delay = vector(40)
let rising = vector(40)
let cross_level = vector(40)
let count = 0
foreach bit 0 3 5 6
  foreach edge 1 2 3 4 5 6
    meas tran bit{$bit}in{$edge} when v(BI$bit)=$&half cross=$edge
    let start = bit{$bit}in{$edge}
    meas tran bit{$bit}gate{$edge} when v(xswitch.gp$bit)=v(xswitch.gn$bit) cross=1 from=$&start
    let steer = bit{$bit}gate{$edge}
    meas tran bit{$bit}level{$edge} find v(xswitch.gp$bit) at=$&steer
    meas tran bit{$bit}low{$edge} when gate_difference$bit=-0.2 cross=1 from=$&start
    meas tran bit{$bit}high{$edge} when gate_difference$bit=0.2 cross=1 from=$&start
    let delay[count] = steer - start
    let rising[count] = $edge - 2 * floor($edge / 2)
    let cross_level[count] = bit{$bit}level{$edge}
    let width = abs(bit{$bit}high{$edge} - bit{$bit}low{$edge})
    let this_delay = delay[count]
    let this_rising = rising[count]
    echo steer_timing $bit $&this_rising $&this_delay $&width
    let count = count + 1
  end
end
foreach bit 1 2 4 7
  foreach edge 1 2 3 4
    meas tran bit{$bit}in{$edge} when v(BI$bit)=$&half cross=$edge
    let start = bit{$bit}in{$edge}
    meas tran bit{$bit}gate{$edge} when v(xswitch.gp$bit)=v(xswitch.gn$bit) cross=1 from=$&start
    let steer = bit{$bit}gate{$edge}
    meas tran bit{$bit}level{$edge} find v(xswitch.gp$bit) at=$&steer
    meas tran bit{$bit}low{$edge} when gate_difference$bit=-0.2 cross=1 from=$&start
    meas tran bit{$bit}high{$edge} when gate_difference$bit=0.2 cross=1 from=$&start
    let delay[count] = steer - start
    let rising[count] = $edge - 2 * floor($edge / 2)
    let cross_level[count] = bit{$bit}level{$edge}
    let width = abs(bit{$bit}high{$edge} - bit{$bit}low{$edge})
    let this_delay = delay[count]
    let this_rising = rising[count]
    echo steer_timing $bit $&this_rising $&this_delay $&width
    let count = count + 1
  end
end

* Read each gate's levels
* All bits are high from 10 ns to 20 ns and low from 20 ns to 30 ns.
echo drivers: reading the gate levels
foreach bit 0 1 2 3 4 5 6 7
  meas tran gp{$bit}_high_v avg v(xswitch.gp$bit) from=18n to=19.9n
  meas tran gn{$bit}_low_v avg v(xswitch.gn$bit) from=18n to=19.9n
  meas tran gp{$bit}_low_v avg v(xswitch.gp$bit) from=28n to=29.9n
  meas tran gn{$bit}_high_v avg v(xswitch.gn$bit) from=28n to=29.9n
end

* Read the static supply currents
meas tran vdda_high avg i(VSENSEA) from=18n to=19.9n
meas tran vddd_high avg i(VSENSED) from=18n to=19.9n
meas tran vdda_low avg i(VSENSEA) from=28n to=29.9n
meas tran vddd_low avg i(VSENSED) from=28n to=29.9n

* Find the dip of the largest tails
* Each tail is compared with its own level in the nanosecond before each event.
echo drivers: reading the tail dips
let dips = vector(12)
let count = 0
foreach event 10 20 30 40 50 60
  let before = ($event - 1) * 1n
  let at = $event * 1n
  let after = ($event + 3) * 1n
  foreach tail IV3 IW3
    meas tran {$tail}rest{$event} avg v($tail) from=$&before to=$&at
    meas tran {$tail}least{$event} min v($tail) from=$&at to=$&after
    let dips[count] = {$tail}rest{$event} - {$tail}least{$event}
    let count = count + 1
  end
end

* Sort the steers by edge
let rise_sum = mean(delay * rising) * length(delay)
let fall_sum = mean(delay * (1 - rising)) * length(delay)
let rise_count = mean(rising) * length(rising)
let fall_count = length(delay) - rise_count

* Report
* Gate times and the spread are printed in ns, levels in V, the dip in mV and
* currents in uA. Static currents are the worse of the two held states.
let gate_spread_ns = (maximum(delay) - minimum(delay)) * 1e9
let gate_delay_ns = mean(delay) * 1e9
let rise_minus_fall_ns = (rise_sum / rise_count - fall_sum / fall_count) * 1e9
let gate_cross_min_v = minimum(cross_level)
let tail_dip_mv = maximum(dips) * 1000
let vdda_static = vector(2)
let vdda_static[0] = abs(vdda_high)
let vdda_static[1] = abs(vdda_low)
let vddd_static = vector(2)
let vddd_static[0] = abs(vddd_high)
let vddd_static[1] = abs(vddd_low)
let block_vdda_static_ua = maximum(vdda_static) * 1e6
let block_vddd_static_ua = maximum(vddd_static) * 1e6
echo gate_spread_ns = $&gate_spread_ns
echo gate_delay_ns = $&gate_delay_ns
echo rise_minus_fall_ns = $&rise_minus_fall_ns
echo gate_cross_min_v = $&gate_cross_min_v
echo tail_dip_mv = $&tail_dip_mv
echo block_vdda_static_ua = $&block_vdda_static_ua
echo block_vddd_static_ua = $&block_vddd_static_ua
foreach bit 0 1 2 3 4 5 6 7
  let value = gp{$bit}_low_v
  echo gp{$bit}_low_v = $&value
  let value = gp{$bit}_high_v
  echo gp{$bit}_high_v = $&value
  let value = gn{$bit}_low_v
  echo gn{$bit}_low_v = $&value
  let value = gn{$bit}_high_v
  echo gn{$bit}_high_v = $&value
end

* Print every steer delay
setplot new
let delay_ns = tran1.delay * 1e9
let rising = tran1.rising
print delay_ns rising
.endc

.end
