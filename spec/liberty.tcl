# spec/liberty.tcl -- units, thresholds and table axes of our Liberty files (as hd's)
namespace eval zc {
    variable liberty {
        time_unit 1ns  capacitive_load_unit {1 pf}  voltage_unit 1V  current_unit 1mA
        leakage_power_unit 1nW  pulling_resistance_unit 1kohm
        delay_threshold 50  slew_lower 20  slew_upper 80
        default_max_transition 1.5
        slew_index {0.01 0.023 0.0531 0.1224 0.2823 0.651 1.5}
    }
}
