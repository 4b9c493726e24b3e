* Input and supply transfers to x1 at 1 MHz in the present state, kept in the const plot as
* input_STATE and supply_STATE. Set before: state.
.control
alter @vdd[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 1meg 1meg
let x1_input = v(xcore.x1p) - v(xcore.x1n)
set inputplot = $curplot
alter @vd[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let x1_supply = v(xcore.x1p) - v(xcore.x1n)
set supplyplot = $curplot
alter @vdd[acmag] = 0
setplot const
let input_{$state} = {$inputplot}.x1_input
let supply_{$state} = {$supplyplot}.x1_supply
let state_db = db(input_{$state} / supply_{$state})
echo "psrr_{$state}_db = $&state_db"
.endc
