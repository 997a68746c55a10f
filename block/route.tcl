source block/setup.tcl
read_stage 3_place

set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -congestion_iterations 50 -verbose

detailed_route -output_drc $build/route_drc.rpt -verbose 1
write_stage 4_route
