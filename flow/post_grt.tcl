# POST_GLOBAL_ROUTE_TCL of vcsel_ctrl's flow (flow/config.mk). The flow repairs antennas on the
# global routes to the rule's ratio; the detailed routes come out longer on a few nets, and each
# net that then breaks the rule costs a second detailed route. Diodes alone go in here wherever a
# net's ratio is within 30 % of the limit. No margin has saved the second route so far (20 %: 2
# nets broke the rule after the first detailed route, 30 %: 7, 50 %: 6, diodes alone at 30 %: 5).
repair_antennas -diode_only -ratio_margin 30 -iterations 5
check_placement -verbose
check_antennas
