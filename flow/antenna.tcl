# Antenna check of the routed block

set block build/block
read_db $block/6_final.odb

# Report every net and gate pin, not only the violations, so that the routed
# check can count the gate pins judged. The library has no diode cell yet, so
# nothing repairs a violation and the routed check stops on it.
check_antennas -report_file $block/antenna.rpt -verbose
