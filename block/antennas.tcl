# antenna check of a routed block

read_db $::env(BLOCK_DIR)/6_final.odb

# Show the ratios on one net into a gate of each kind named, so the report
# proves that the checker reads the cell's antenna data.
foreach net $::env(BLOCK_ANTENNA_NETS) {
  check_antennas -verbose -net $net
}

check_antennas
