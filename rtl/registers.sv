`timescale 1ps/1fs

// Register block on a synchronous write bus, read back one REF cycle after the address

module registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,

    input  logic [3:0]  state,
    input  logic [3:0]  cause,
    input  logic        locked,
    input  logic        out_en,
    input  logic [1:0]  loss_cause,
    input  logic [3:0]  reacquisitions,
    input  logic [4:0]  band,
    input  logic [8:0]  fll_code,
    input  logic [8:0]  fine,
    input  logic [12:0] ichg,
    input  logic [12:0] idis,
    input  logic [11:0] gain,
    input  logic [13:0] k_count,
    input  logic [12:0] period,

    output logic [4:0]  modulus,
    output logic [3:0]  charge_split,
    output logic [3:0]  discharge_split,
    output logic [7:0]  alpha,
    output logic [7:0]  beta,
    output logic [2:0]  alpha_shift,
    output logic [2:0]  beta_shift,
    output logic [7:0]  lock_count,
    output logic [3:0]  reacquire_limit,
    output logic        restart,
    output logic        band_override,
    output logic        fine_override,
    output logic        ichg_override,
    output logic        idis_override,
    output logic [4:0]  band_value,
    output logic [8:0]  fine_value,
    output logic [12:0] ichg_value,
    output logic [12:0] idis_value
);

    localparam logic [3:0] MODULUS = 4'd0;
    localparam logic [3:0] CONTROL = 4'd1;
    localparam logic [3:0] GAINS = 4'd2;
    localparam logic [3:0] LOCK = 4'd3;
    localparam logic [3:0] BAND_SET = 4'd4;
    localparam logic [3:0] FINE_SET = 4'd5;
    localparam logic [3:0] ICHG_SET = 4'd6;
    localparam logic [3:0] IDIS_SET = 4'd7;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [3:0] CODES = 4'd9;
    localparam logic [3:0] FINE_NOW = 4'd10;
    localparam logic [3:0] ICHG_NOW = 4'd11;
    localparam logic [3:0] IDIS_NOW = 4'd12;
    localparam logic [3:0] GAIN_NOW = 4'd13;
    localparam logic [3:0] K_DCO = 4'd14;
    localparam logic [3:0] PERIOD_NOW = 4'd15;

    logic refused;
    logic [4:0] new_modulus;
    logic [3:0] new_charge, new_discharge;
    logic legal;
    logic [15:0] selected;

    // N and its split go together, or not at all
    assign new_modulus = bus_write_data[4:0];
    assign new_charge = bus_write_data[8:5];
    assign new_discharge = bus_write_data[12:9];
    assign legal = new_charge >= 4'd7 && new_charge <= 4'd10 && new_discharge >= 4'd7 && new_discharge <= 4'd10
                   && 5'(new_charge) + 5'(new_discharge) == new_modulus;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            modulus <= 5'd20;
            charge_split <= 4'd10;
            discharge_split <= 4'd10;
            alpha <= gains::ALPHA;
            beta <= gains::BETA;
            alpha_shift <= gains::ALPHA_SHIFT;
            beta_shift <= gains::BETA_SHIFT;
            lock_count <= 8'd64;
            reacquire_limit <= 4'd3;
            refused <= 1'b0;
            restart <= 1'b0;
            band_override <= 1'b0;
            fine_override <= 1'b0;
            ichg_override <= 1'b0;
            idis_override <= 1'b0;
            band_value <= 5'd16;
            fine_value <= 9'd256;
            ichg_value <= '0;
            idis_value <= '0;
        end else begin
            restart <= 1'b0;
            if (bus_write)
                case (bus_address)
                    MODULUS:
                        if (legal) begin
                            modulus <= new_modulus;
                            charge_split <= new_charge;
                            discharge_split <= new_discharge;
                            restart <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    CONTROL: begin
                        restart <= bus_write_data[0];
                        band_override <= bus_write_data[1];
                        fine_override <= bus_write_data[2];
                        ichg_override <= bus_write_data[3];
                        idis_override <= bus_write_data[4];
                    end
                    GAINS: begin
                        alpha <= bus_write_data[7:0];
                        beta <= bus_write_data[15:8];
                    end
                    LOCK: begin
                        lock_count <= bus_write_data[7:0];
                        reacquire_limit <= {2'b0, bus_write_data[9:8]};
                        alpha_shift <= bus_write_data[12:10];
                        beta_shift <= bus_write_data[15:13];
                    end
                    BAND_SET:
                        band_value <= bus_write_data[4:0];
                    FINE_SET:
                        fine_value <= bus_write_data[8:0];
                    ICHG_SET:
                        ichg_value <= bus_write_data[12:0];
                    IDIS_SET:
                        idis_value <= bus_write_data[12:0];
                    STATUS:
                        if (bus_write_data[10])
                            refused <= 1'b0;
                    default:
                        ;
                endcase
        end

    // Read back
    always_comb
        case (bus_address)
            MODULUS: selected = {3'b0, discharge_split, charge_split, modulus};
            CONTROL: selected = {11'b0, idis_override, ichg_override, fine_override, band_override, 1'b0};
            GAINS: selected = {beta, alpha};
            LOCK: selected = {beta_shift, alpha_shift, reacquire_limit[1:0], lock_count};
            BAND_SET: selected = {11'b0, band_value};
            FINE_SET: selected = {7'b0, fine_value};
            ICHG_SET: selected = {3'b0, ichg_value};
            IDIS_SET: selected = {3'b0, idis_value};
            STATUS: selected = {3'b0, loss_cause, refused, out_en, locked, cause, state};
            CODES: selected = {2'b0, fll_code, band};
            FINE_NOW: selected = {reacquisitions, 3'b0, fine};
            ICHG_NOW: selected = {3'b0, ichg};
            IDIS_NOW: selected = {3'b0, idis};
            GAIN_NOW: selected = {4'b0, gain};
            K_DCO: selected = {2'b0, k_count};
            PERIOD_NOW: selected = {3'b0, period};
            default: selected = '0;
        endcase

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            bus_read_data <= '0;
        else
            bus_read_data <= selected;

endmodule
