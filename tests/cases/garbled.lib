library ("nokit__tt_025C_1v80") {
    time_unit : "1ns"
    voltage_unit : 1V" ;;
    operating_conditions ( {
