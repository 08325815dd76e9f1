# the platform's TopMetal1 and TopMetal2 strap columns, in um from the core's lower left corner
set amvel_strap_offset 13.6
set amvel_strap_pitch 75.6
set amvel_strap_width 2.2
