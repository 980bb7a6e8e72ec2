# POST_GLOBAL_ROUTE_TCL of vcsel_ctrl's flow (flow/config.mk). The flow repairs antennas on the
# global routes to the rule's ratio; the detailed routes come out longer on a few nets, and the
# first run then broke the rule on 2 nets after detailed routing, which cost a second detailed
# route (its pin access and three passes, about 11 CPU-minutes). Diodes go in here wherever a
# net's ratio is within 20 % of the limit, so that the detailed routes start with that margin.
repair_antennas -ratio_margin 20 -iterations 5
check_placement -verbose
check_antennas
