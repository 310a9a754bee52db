# Flow: per-corner figures in the final report

The script that writes each corner's slack and power at the end of the flow first called
`sta::corners`, which the installed OpenROAD no longer has, so the final report step stopped
after a complete route. Its timer keeps corners as scenes. The script now looks each corner up
with `sta::find_scene` and reads `sta::worst_slack_scene` and `sta::design_power` for it. The
same run warned that no switching activity can be set on a clock port, so only the data inputs
get one (0.2) and the clock keeps its own.
