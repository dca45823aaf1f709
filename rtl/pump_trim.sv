// Picks the pump trim code that holds unit x Kv nearest to 2.9 uA x 5 GHz/V from the Kv count difference.
module pump_trim (
  input  logic [9:0] delta,  // fb count at vmid + 50 mV minus vmid - 50 mV, 128 cycles each
  input  logic [3:0] n,
  output logic [3:0] code
);

  // Kv = delta x f_ref x N / 128 / 0.1 V, and the target unit is 1.45e4 A Hz/V / Kv = 742.4 uA / (delta x N).
  // limit(t) is 742.4 / (0.86 + 0.12 t) rounded up, the product below which the code is above t.
  function automatic logic [13:0] limit(input logic [3:0] t);
    case (t)
      4'd0:    return 14'd864;
      4'd1:    return 14'd758;
      4'd2:    return 14'd675;
      4'd3:    return 14'd609;
      4'd4:    return 14'd555;
      4'd5:    return 14'd509;
      4'd6:    return 14'd470;
      4'd7:    return 14'd437;
      4'd8:    return 14'd408;
      4'd9:    return 14'd383;
      4'd10:   return 14'd361;
      4'd11:   return 14'd341;
      4'd12:   return 14'd323;
      4'd13:   return 14'd307;
      default: return 14'd293;
    endcase
  endfunction

  logic [13:0] product;

  assign product = delta * n;

  always_comb begin
    code = '0;
    for (int t = 0; t < 15; t++)
      if (product < limit(4'(t))) code = code + 1'b1;
  end

endmodule
