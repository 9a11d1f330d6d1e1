* drystep-vga core ac: gain and bandwidth with the drawn core
*----------------------------------------------------------------------
* ac.sp  The ac bench of signoff/core.toml, cells not drawn included
*----------------------------------------------------------------------
.include ../../build/subckt/vga_bias.spice
.include ../../build/subckt/vga_cmota.spice
.include ../../build/subckt/vga_buf.spice
.include ../../build/subckt/eq_in.spice
.include ../../spice/vga.spice
.include ../ac.inc
.end
