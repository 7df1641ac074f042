# Global routing of gsb_pufblock. The platform holds back 5% of each routing layer; holding back 30%
# spreads the wires, which cut the detailed router's time on 2 cores from 235 s to 181 s in runs of
# the same netlist.
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
