Detector reference current follows the corner
=============================================

The detector balances the input swing against IREF/5, so the amplitude follows IREF exactly. With the bias tree fed
from the host's cascode source at 10 µA, the peakdet bench measured IREF at 10.6 µA at tt, 9.70 µA at ss and 13.2 µA
at ff, and 9.5 to 11.4 µA over 15 mismatch samples at tt. The detector's own balance against the current it receives
stays within 1 % at every corner, so the set point rows miss by the IREF error alone. The cause was first put in the bias tree's
IREF branch. It lies in the benches' host source instead, which delivered 10.7, 9.8 and 13.1 uA for 10 uA at tt,
ss and ff, while the bias tree copies IB2 to IREF within 0.1% (biastree bench, each corner); see the note on the
host bias sources.
