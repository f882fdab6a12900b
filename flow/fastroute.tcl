# Global routing layers
set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $layers 0.3
set_routing_layers -signal $layers

# Metal2 is kept mostly for pin access. Vertical wires that the global router put beside the
# cells' pins left about 1,000 violations after the first detailed-routing pass, against 500
# with this, and halved the router's time.
set_global_routing_layer_adjustment Metal2 0.85
