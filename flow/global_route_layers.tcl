# Before global routing (the flow's PRE_GLOBAL_ROUTE_TCL): met1 keeps 60 % of its tracks for global routing, the
# other layers the platform's 80 %. Placement, which also estimates routing, is left with the platform's setting.
set_global_routing_layer_adjustment met1 0.4
