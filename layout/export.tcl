# GDS export of one drawn cell
# Each cell gets a session of its own: a second gds write in one session left
# the rhigh bodies without their pSD.
cd build/layout
load $env(CELL)
gds write $env(CELL)_magic.gds
quit -noprompt
