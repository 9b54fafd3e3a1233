# Extract the drawn array's capacitance, run in build/layout by mk/layout.mk.
# The slices of the reference and cell benches take each port net's wiring from it.
gds read clire_array.gds
load clire_array
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o clire_array_ext.spice
quit -noprompt
