# Resistor layers for Magic's GDS

import pya

# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). Draw both over each
# resistor's poly, grown by 0.18 um as the kit's PCell does, and close the gaps
# between neighbouring stripes, which are narrower than the layers' spacing rule.
GROW = 180
CLOSE = 160

layout = pya.Layout()
layout.read(source)
poly, body = layout.layer(5, 0), layout.layer(128, 0)
implant, block = layout.layer(7, 0), layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    resistor = (pya.Region(cell.shapes(poly)).interacting(bodies) + bodies).merged()
    resistor = resistor.sized(GROW).sized(CLOSE).sized(-CLOSE)
    cell.shapes(implant).insert(resistor)
    cell.shapes(block).insert(resistor)
    count += 1
layout.write(target)
print(f"added nSD and EXTBlock to {count} resistor cells: {target}")
