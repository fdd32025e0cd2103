// top-plate voltage of the split array from charge conservation
// each weight is the top-plate response to one bottom plate in lsb, with a vin step on every
// msb-side plate read as 1024 lsb, so the total capacitance is 1024 / alpha lsb
// d[10:6] drive bm4..bm0, d[5] the extra unit be, d[4:0] bl4..bl0
module sar_cdac_model (
    input  logic        smp,
    input  logic        rst,
    input  logic [10:0] d,
    input  real         vin_held,
    input  real         weight [11],
    input  real         alpha,
    input  real         vref,
    input  real         vcm,
    output real         top
);
    real total_cap;
    real charge;

    assign total_cap = 1024.0 / alpha;

    // msb-side plates were at vin and lsb plates at VSS when the top plate was released
    always @* begin
        charge = 0.0;
        for (int k = 0; k < 11; k++)
            charge += weight[k] * ((d[10 - k] ? vref : 0.0) - (k <= 5 ? vin_held : 0.0));
    end

    assign top = (smp || rst) ? vcm : vcm + charge / total_cap;

endmodule
