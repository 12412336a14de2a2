# ==============================================================================
# fastroute.tcl -- global routing layers and capacity of phy_ctrl
# ==============================================================================
# met1 carries the cells' pin access, so global routing keeps most of it free
# and sends the signal wires to met2 and above, where a tenth of the tracks
# is held back.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.1

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
