# the platform's tracks miss the cells' grid: Metal1 to Metal5 take the site width in x and a
# ninth of the row height in y, counted from the first row's origin
set block [ord::get_db_block]
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
lassign [[lindex [$block getRows] 0] getOrigin] row_x row_y
set x_offset [expr {fmod($row_x / double($microns), 0.48)}]
set y_offset [expr {fmod($row_y / double($microns), 0.42)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
