library ("test") {
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0020980000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.1300150000;
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__noarea_1") {
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
    }
}
