Follower offset moves the set point across corners
==================================================

The held value sits below the input diode's peak voltage by the follower's gate-source voltage at its peak current.
Because the follower conducts only near the peak of each period, its peak current is several times the droop current,
and the ratio depends on n·U_T against the swing at the diode. A reference branch with a constant input cannot see
that ratio. With six droop units in the half-size reference (a choice made while the PMOS copies were off ratio), the
peakdet bench at tt found the reference 18 mV below the mean held value, a set point error of −26 %.

The reference branches were given three droop units, so that their constant follower current stands for the
channel's peak current, and the remaining error was removed with the length of MPAREF. This holds the set point to
0.2 % at tt, but the ratio changes with temperature and process, and the same bench gives −10.0 % at ss, −20 C and
+10.6 % at ff, 85 C. The window thresholds follow the same shift.

The proposed fix, not yet built, is an active peak detector in which a transconductor compares the input node with
the hold capacitor and drives the charging device, so that the held value follows the peak itself and the reference
branch needs no follower model.
