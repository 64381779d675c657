/* three cells with round leakage figures */
library ("tiny_tt_025C_1v50") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.5;
    nom_temperature : 25.0;
    voltage_map ("VPWR", 1.5);
    cell ("tiny_inv") {
        area : 1.0;
        cell_leakage_power : 3.0;
        leakage_power () {
            value : 100.0;
            when : "A";
        }
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
    cell ("tiny_nand") {
        cell_leakage_power : 12.0;
        pin ("A") {
            direction : input;
        }
    }
    cell ("tiny_flop") {
        cell_leakage_power : 45.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        timing () {
            cell_rise ("table") {
                index_1 ("0.1, 0.2");
      