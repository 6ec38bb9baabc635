* The cells of bench pump
* cp_prop
.subckt cp_prop up dn out vdd vss
.ends
* pair
