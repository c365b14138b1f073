module ring_chip (dout, tout, io, din);
  output [2:1] dout;
  output [0:1] tout;
  inout io;
  input din;

  wire [2:1] dout_core;
  wire [0:1] tout_core;
  wire tout_enable;
  wire io_out;
  wire io_enable;
  wire io_in;
  wire din_core;

  sg13g2_IOPadOut4mA dout1_pad (.pad(dout[1]), .c2p(dout_core[1]));
  sg13g2_IOPadOut30mA dout2_pad (.pad(dout[2]), .c2p(dout_core[2]));
  sg13g2_IOPadTriOut16mA tout0_pad (.pad(tout[0]), .c2p(tout_core[0]), .c2p_en(tout_enable));
  sg13g2_IOPadOut16mA tout1_pad (.pad(tout[1]), .c2p(tout_core[1]));
  sg13g2_IOPadInOut30mA io_pad (.pad(io), .c2p(io_out), .c2p_en(io_enable), .p2c(io_in));
  sg13g2_IOPadIn din_pad (.pad(din), .p2c(din_core));

  sg13g2_IOPadIOVdd iovdd_pad ();
  sg13g2_IOPadIOVss iovss_pad ();
  sg13g2_IOPadVdd vdd_pad ();
  sg13g2_IOPadVss vss_pad ();
endmodule
