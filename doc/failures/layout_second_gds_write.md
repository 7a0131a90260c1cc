# A second GDS write in one Magic session lost the resistor implant

With refcore and refcore_plain written to GDS one after the other from the drawing session, LVS passed refcore and found no rhigh at all in refcore_plain.
In the second file the rhigh cells had pSD over their guard rings only, and none over the resistor stripes.
Each cell is now written to GDS by layout/export.tcl in a Magic session of its own, and both files hold the same resistor cells.
