Squarer output conductance moves the set point with the error node
==================================================================

Without cascodes, the reference squarers' drains sat on the error node while the signal squarers' drains sat on the
PMOS mirror's diode. The error node moves over the trim range, and with the drains 0.3 V apart the balance amplitude
moved by 12 % per volt of error node (scratch deck of the peakdet circuit, tt, error node at 0.62, 0.9 and 1.1 V).
A 2 µA PMOS reference copy also left saturation at ss, 1.62 V, −20 C, and ran 2.8 % short.

Each squarer group now has its own NMOS cascode on VCN, the signal mirror is cascoded on VPC, and the plus and minus
reference currents are cascoded as well. The balance then holds to within 1 % over the error node's whole range, at
every corner (peakdet bench).
