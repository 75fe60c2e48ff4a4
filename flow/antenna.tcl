read_db $::env(FINAL_ODB)
check_antennas -verbose
