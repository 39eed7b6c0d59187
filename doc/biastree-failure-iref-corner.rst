Detector reference current follows the corner
=============================================

The detector balances the input swing against IREF/5, so the amplitude follows IREF exactly. With the bias tree fed
from the host's cascode source at 10 µA, the peakdet bench measured IREF at 10.6 µA at tt, 9.70 µA at ss and 13.2 µA
at ff, and 9.5 to 11.4 µA over 15 mismatch samples at tt. The detector's own balance against the current it receives
stays within 1 % at every corner, so the set point rows miss by the IREF error alone. The cause lies in the bias tree's
IREF branch, which is not part of the amplitude loop; the loop's cells were left as they are.
