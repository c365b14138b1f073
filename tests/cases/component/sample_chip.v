module sample_chip (dout, tout, data, mode, aref);
  output [5:1] dout;
  output [0:2] tout;
  inout [5:0] data;
  input [0:1] mode;
  inout aref;

  wire [5:1] dout_core;
  wire [0:2] tout_core;
  wire [0:2] tout_enable;
  wire [5:0] data_out;
  wire [5:0] data_enable;
  wire [5:0] data_in;
  wire [0:1] mode_core;
  wire aref_core;

  sg13g2_IOPadOut4mA dout1_pad (.pad(dout[1]), .c2p(dout_core[1]));
  sg13g2_IOPadOut4mA dout2_pad (.pad(dout[2]), .c2p(dout_core[2]));
  sg13g2_IOPadOut30mA dout3_pad (.pad(dout[3]), .c2p(dout_core[3]));
  sg13g2_IOPadOut30mA dout4_pad (.pad(dout[4]), .c2p(dout_core[4]));
  sg13g2_IOPadOut16mA dout5_pad (.pad(dout[5]), .c2p(dout_core[5]));

  sg13g2_IOPadTriOut4mA tout0_pad (.pad(tout[0]), .c2p(tout_core[0]), .c2p_en(tout_enable[0]));
  sg13g2_IOPadTriOut16mA tout1_pad (.pad(tout[1]), .c2p(tout_core[1]), .c2p_en(tout_enable[1]));
  sg13g2_IOPadTriOut30mA tout2_pad (.pad(tout[2]), .c2p(tout_core[2]), .c2p_en(tout_enable[2]));

  sg13g2_IOPadInOut4mA data0_pad (.pad(data[0]), .c2p(data_out[0]), .c2p_en(data_enable[0]), .p2c(data_in[0]));
  sg13g2_IOPadInOut4mA data1_pad (.pad(data[1]), .c2p(data_out[1]), .c2p_en(data_enable[1]), .p2c(data_in[1]));
  sg13g2_IOPadInOut16mA data2_pad (.pad(data[2]), .c2p(data_out[2]), .c2p_en(data_enable[2]), .p2c(data_in[2]));
  sg13g2_IOPadInOut16mA data3_pad (.pad(data[3]), .c2p(data_out[3]), .c2p_en(data_enable[3]), .p2c(data_in[3]));
  sg13g2_IOPadInOut30mA data4_pad (.pad(data[4]), .c2p(data_out[4]), .c2p_en(data_enable[4]), .p2c(data_in[4]));
  sg13g2_IOPadInOut30mA data5_pad (.pad(data[5]), .c2p(data_out[5]), .c2p_en(data_enable[5]), .p2c(data_in[5]));

  sg13g2_IOPadIn mode0_pad (.pad(mode[0]), .p2c(mode_core[0]));
  sg13g2_IOPadIn mode1_pad (.pad(mode[1]), .p2c(mode_core[1]));

  sg13g2_IOPadAnalog aref_pad (.pad(aref), .padres(aref_core));

  sg13g2_IOPadIOVdd iovdd0_pad ();
  sg13g2_IOPadIOVdd iovdd1_pad ();
  sg13g2_IOPadIOVdd iovdd2_pad ();
  sg13g2_IOPadIOVdd iovdd3_pad ();
  sg13g2_IOPadIOVss iovss0_pad ();
  sg13g2_IOPadIOVss iovss1_pad ();
  sg13g2_IOPadIOVss iovss2_pad ();
  sg13g2_IOPadIOVss iovss3_pad ();
  sg13g2_IOPadVdd vdd0_pad ();
  sg13g2_IOPadVdd vdd1_pad ();
  sg13g2_IOPadVdd vdd2_pad ();
  sg13g2_IOPadVss vss0_pad ();
  sg13g2_IOPadVss vss1_pad ();
  sg13g2_IOPadVss vss2_pad ();
endmodule
