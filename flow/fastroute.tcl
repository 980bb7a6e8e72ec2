# FASTROUTE_TCL of vcsel_ctrl's flow: global-routing layers and capacities
#
# The cells' pins are on li1 and every pin is reached through a met1 landing and a via, so met1
# has far fewer free tracks than the global router counts. With the platform's 20 % on every layer
# it put 42 % of its demand on met1 and met2 and 11 % on met3 and met4, and the detailed router
# started from 3,938 violations (2,061 met1 shorts). met1 keeps 20 % of its tracks and met2 half,
# so that the long runs go up to met3 and met4.
set_global_routing_layer_adjustment met1      0.8
set_global_routing_layer_adjustment met2      0.5
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
