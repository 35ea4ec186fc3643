# ------------------------------------------------------------------------------
# fastroute.tcl : global routing layers and their capacity
# ------------------------------------------------------------------------------

# Global routing filled met1 and met2 to half of their tracks and met3 and
# met4 to a tenth. Less of met1 and met2 is offered, so their tracks are
# left to pin access and the detailed router's repairs.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3 0.1
set_global_routing_layer_adjustment met4 0.1
set_global_routing_layer_adjustment met5 0.1

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
