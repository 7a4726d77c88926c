# Checks of the final database

read_db $::env(FLOW_RESULTS)/6_final.odb

# placement stops the run on any overlap or off-site cell
check_placement -verbose

check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
