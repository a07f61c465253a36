* ----------------------------------------------------------------------------
* fixture.spice   Electrodes, channel and loads shared by the benches
* ----------------------------------------------------------------------------
* The including deck drives sp, sn, hs0, hs1, st and vdd.

.include "../spice/trefa_channel.spice"

* ============================================================================
* Electrodes, Randles model
* ============================================================================
rsp    sp    ep     12.3k
rpp    ep    inp    17G
cpp    ep    inp    205n
rsn    sn    en     12.3k
rpn    en    inn    17G
cpn    en    inn    205n

* ============================================================================
* Reference current and select pins
* ============================================================================
* Rows and runs at other reference currents set iref.
.param iref = 20n
iref   vdd   iref   {iref}
rhs0   hs0   hsel0  10k
rhs1   hs1   hsel1  10k
rset   st    settle  10k

* ============================================================================
* Channel and ADC load
* ============================================================================
xdut   inp   inn    outp  outn  hsel0  hsel1  settle  iref  vdd  0  trefa_channel
cadcp  outp  0      1p
cadcn  outn  0      1p
