# The vref top plate strap stuck out of its capacitor sheet

Once the bias bank of M3 and M14 stood beside M2b, the vref buffer grew by about 20 um and its vref riser came within 1.5 um of the right edge of the vref capacitor array.
The 1.7 um top metal strap from the riser then stood 0.125 um beyond the array's top metal sheet, and the KLayout deck reported TM1.a (minimum TopMetal1 width) at the array's lower right corner.
The capacitor tier is now split 3 um further right (cap_split 60.0), so that the strap lies wholly inside the sheet, and the vcm capacitors moved with it.
