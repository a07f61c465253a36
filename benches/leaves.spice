* ----------------------------------------------------------------------------
* leaves.spice   Every leaf schematic of the channel
* ----------------------------------------------------------------------------
* The sign-off drops the copies of the cells that it supplies, so a
* configuration that lists one drawn block replaces that block alone by its
* extraction.

.include "../spice/trefa_ota.spice"
.include "../spice/trefa_cmfb.spice"
.include "../spice/trefa_caps.spice"
.include "../spice/trefa_pseudores.spice"
.include "../spice/trefa_bias.spice"
