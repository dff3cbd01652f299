# Power of the routed sequencer from the activity of one gate-level simulation

read_db $::env(JALIR_ODB)
read_liberty $::env(JALIR_LIBERTY)
read_spef $::env(JALIR_SPEF)

set ::clock_tree_built 1
source $::env(JALIR_SDC_FILE)

read_vcd -scope power_tb/dut $::env(JALIR_VCD)
report_activity_annotation

sta::redirect_file_begin $::env(JALIR_POWER_JSON)
report_power -format json -digits 6
sta::redirect_file_end

report_power -digits 6
