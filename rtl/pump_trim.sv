// Picks the pump trim code that holds unit x Kv nearest to 2.9 uA x 5 GHz/V from the Kv count difference.
module pump_trim (
  input  logic [9:0] delta,  // fb count at vmid + 50 mV minus vmid - 50 mV, 128 cycles each
  input  logic [3:0] n,
  output logic [4:0] code
);

  // Kv = delta x f_ref x N / 128 / 0.1 V, and the target unit is 1.45e4 A Hz/V / Kv = 742.4 uA / (delta x N).
  // limit(t) is 742.4 / (0.86 + 0.12 t) rounded up, the product below which the code is above t.
  function automatic logic [13:0] limit(input logic [4:0] t);
    case (t)
      5'd0:    return 14'd864;
      5'd1:    return 14'd758;
      5'd2:    return 14'd675;
      5'd3:    return 14'd609;
      5'd4:    return 14'd555;
      5'd5:    return 14'd509;
      5'd6:    return 14'd470;
      5'd7:    return 14'd437;
      5'd8:    return 14'd408;
      5'd9:    return 14'd383;
      5'd10:   return 14'd361;
      5'd11:   return 14'd341;
      5'd12:   return 14'd323;
      5'd13:   return 14'd307;
      5'd14:   return 14'd293;
      5'd15:   return 14'd280;
      5'd16:   return 14'd268;
      5'd17:   return 14'd256;
      5'd18:   return 14'd246;
      5'd19:   return 14'd237;
      5'd20:   return 14'd228;
      5'd21:   return 14'd220;
      5'd22:   return 14'd213;
      5'd23:   return 14'd206;
      5'd24:   return 14'd199;
      5'd25:   return 14'd193;
      5'd26:   return 14'd187;
      5'd27:   return 14'd182;
      5'd28:   return 14'd176;
      5'd29:   return 14'd172;
      default: return 14'd167;
    endcase
  endfunction

  logic [13:0] product;

  assign product = delta * n;

  always_comb begin
    code = '0;
    for (int t = 0; t < 31; t++)
      if (product < limit(5'(t))) code = code + 1'b1;
  end

endmodule
