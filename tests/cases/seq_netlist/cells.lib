/* Pin directions of the stand-in cells, in the Liberty form */
library ("stand_in") {
    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VGND") { voltage_name : "VGND"; }
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__decap_3") {
        pg_pin ("VPWR") { voltage_name : "VPWR"; }
    }
}
