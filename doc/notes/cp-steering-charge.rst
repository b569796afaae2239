Pump steering switches lose charge at the edges
===============================================

The first pump missed the static phase error by far. In the pump bench at tt (schematic, code 12, no offset) the up
side delivered 9.5 fC a reference cycle at vctrl = 0.35 V and 24 fC at 0.85 V, while the down side delivered 27 fC
throughout, which puts the zero of the net charge 50 to 110 ps away from zero offset. The PMOS steering pair at the
pump output turns on only when its gate falls below about vctrl, so at low vctrl both switches are off through most
of each up and upb edge. The source current then charges the node above the switches, and at the end of the pulse
that charge drains into the replica node instead of vctrl. Adding an NMOS to each up switch (a transmission gate)
overcorrected to 49 fC at 0.35 V and 11 fC at 0.6 V in the same bench, so width alone does not fix it. The fix was a make-before-break gate drive for both steering pairs inside the pump, with narrower switches, as the notes on the gate overlap and the replica offset describe.
