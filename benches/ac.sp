* drystep-vga ac: gain and bandwidth at every code
*----------------------------------------------------------------------
* ac.sp  Small-signal gain, steps and bandwidth, codes 0 to 7
*----------------------------------------------------------------------
.include ../spice/vga.spice
.include ac.inc
.end
