* The cells of bench win
* stage, extracted by the project
.subckt stage A B
.ends
