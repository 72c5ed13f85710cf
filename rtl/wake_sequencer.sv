// Wake-up sequencer that holds the membrane in reset and masks spikes after a power-down release.
`timescale 1ns / 1ps

module wake_sequencer #(parameter int WAKE_CYCLES = 16) (
    input  logic clk,
    input  logic pd,
    output logic rst_mem,
    output logic mask
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    logic [1:0]            release_sync;  // pd release, two flip-flops on clk
    logic [COUNT_BITS-1:0] count;         // clk edges since the synchronised release
    logic                  hold;

    // SYNCHRONISER AND COUNTER
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync <= 2'b11;
            count <= '0;
            hold <= 1'b1;
        end else begin
            release_sync <= {release_sync[0], 1'b0};
            if (!release_sync[1] && hold) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                    hold <= 1'b0;
            end
        end
    end

    // OUTPUTS
    assign rst_mem = hold;
    assign mask = hold;

endmodule
