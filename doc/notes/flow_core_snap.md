# Sequencer core snapped below the power grid's minimum

## What failed

The first run of the sequencer's flow stopped at the power grid with PDN-0185: insufficient width (52.92 um) to add straps on TopMetal2, with 40 um of strap and an offset of 13.6 um. The configuration asked for a core from 20 um to 75 um, which is 55 um wide.

## Cause

The floorplan snaps the core's lower-left corner up to the placement grid (IFP-0028), and CoreSite is 0.48 um wide and 3.78 um tall. The corner moved from (20, 20) to (20.16, 22.68), and the rows that fit then left a core of 52.92 um, below the roughly 54 um that the platform's grid needs.

## Fix

The core is now given on the site grid, from (20.16, 22.68) to (80.16, 83.16), which is 60 um by 60.48 um (16 rows), inside a die of 100.32 um by 105.84 um. That leaves about 20 um from core to die edge on every side for the rings. The grid builds and the flow runs to the end.
