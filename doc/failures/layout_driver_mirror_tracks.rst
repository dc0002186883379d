Mirrored phase driver left unconnected
======================================

The first LVS of the drawn channel found the odd driver's NOR input and its
delay output unconnected, and W shorted to VSS. The odd half is drawn as the
even half reflected about the axis between the phase lines, and it reused the
even half's track extensions, so its input and delay tracks ended short of
the vertical lines that were meant to reach them. The write-gate line of the
control block ran at the height of the axis, through the via stack that took
the shared ground rail of both halves up to metal 3. Each half now has its
own extensions toward the lines it meets, and the ground stack sits inside
the halves' own margin, clear of the control block's outputs. Signoff's LVS
of sca_channel matched after both changes.
