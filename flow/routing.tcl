# Jurtex global routing layers

# Route clocks from met3 up and signals from met1 up, as the platform does
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Leave most of met1 and met2 to the cells' pins
# The platform takes 20 % off every layer, so global routing filled met1 and met2 and left met3
# and met4 nearly empty, and the detailed router met its shorts at the pins.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
