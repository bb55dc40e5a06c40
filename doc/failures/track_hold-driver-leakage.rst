Track-and-hold driver leakage in hold
=====================================

In the hold state, which is also the power-down state, the gate drivers drew
20 nA from VDDA at ff_hot (average over the hold of the step testbench).
Most of it went through the l=0.13u pmos devices that are off in hold, the
largest being the pull-up of the nmos gate line. At ff and 85 C such a pmos
leaks 4.3 nA per um of width with 1.32 V across it, against 0.69 nA per um
at l=0.25u.

The pmos devices that are off in hold and do not set the sampling edge now
have l=0.25u. The hold current at ff_hot is 7.9 nA. The sampling edges came
about 40 ps later, and the nmos and pmos gates still cross their midpoints
within about 50 ps of each other.
