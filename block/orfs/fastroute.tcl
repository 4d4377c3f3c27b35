# Global routing layers of the SARA block.  Budl's cells carry Metal2 inside
# (LEF OBS straps across most of a cell), so Metal2 over the array is mostly
# taken: the global router is told to keep half of Metal2 free (the platform
# gives every layer 5 %), which leaves it to pin access and sends the long
# vertical wires to Metal4.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.05
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
