# CDAC top-plate joints weighted the MSB groups unevenly

## What failed
The first drawn array joined every pair of neighbouring MSB units on TopMetal1. The extraction
(`signoff extract signoff/cdac.toml cdac`, 2026-12-25) put 6.96, 4.29, 2.14, 1.12 and 0.57 fF between topp and
bp9, bp8, bp7, bp6 and bp5. That is 0.435 fF a unit for bit 9 and 0.54 to 0.57 fF a unit for the others, so bit 8
stood 0.81 fF (about 0.9 LSB) above its binary share of bit 9, and bits 7, 6 and 5 stood 0.40, 0.25 and 0.14 fF
above theirs. DRC and LVS passed.

## Cause
A TopMetal1 joint between two pads crosses the 0.6 um Metal5 margin of both units, outside the MIM, and adds
about 0.1 fF from the top plate to each unit's bottom plate. A unit beside the ring or a corner dummy has two or
three joints and an inner unit four. Bit 9 held most of the edge places, so it had 2.75 joints a unit against
3.75 to 4 for the other groups.

## Fix
The MSB block was rearranged so that bit 9 takes the eight places beside the corner dummies (two joints each)
and eight inner places (four each), bits 8 and 7 take the edge places with three joints, and four joints among
the inner groups are left open (`OPEN_JOINTS` in `layout/cdac.py`). Every group now has exactly three joints a
unit, the bridge's joint counting for bit 7, and every group stays symmetric about the centre. The same
extraction then gave 7.37, 3.68, 1.97, 1.02 and 0.49 fF, within 0.13 fF (0.14 LSB) of each group's binary share
of bit 9.
