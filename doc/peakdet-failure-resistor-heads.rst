Input resistor heads bias the set point
=======================================

The first squarer draft fed each detector input through one 60 µm poly resistor, while the reference strings were
made of 6 µm units. The two contact heads of a poly resistor add a fixed resistance that a long device carries once and
a chain of units carries at every unit, so ten short units are not one long one. The input swing came out 12 % below
the string's reference level, and the balance amplitude was 22 % high at tt (scratch deck of the peakdet circuit, tt,
ideal 10 µA reference).

Every resistor that sets the ratio is now the same 12 µm unit: five in series at each input, four units and three
half units (two units in parallel) in each reference string. The ratio of input swing to reference level is then a
count of units, at every corner.
