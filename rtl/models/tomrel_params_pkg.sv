// Model parameters of one corner
`timescale 1ns/1fs

package tomrel_params_pkg;
`include "tomrel_params.svh"

  // Span past either window edge over which the pump's current fades out
  localparam real PUMP_REACH_V = 0.005;

  // Reference band's frequency at vmid at a die temperature, linear between the measured points
  function automatic real ring_temperature_hz(input real temp_c);
    if (temp_c < 25.0)
      return RING_COLD_HZ + (RING_ROOM_HZ - RING_COLD_HZ) * (temp_c + 40.0) / 65.0;
    return RING_ROOM_HZ + (RING_HOT_HZ - RING_ROOM_HZ) * (temp_c - 25.0) / 80.0;
  endfunction

  // Ring frequency at a die temperature over its frequency at the corner's own
  function automatic real temperature_scale(input real temp_c);
    return ring_temperature_hz(temp_c) / ring_temperature_hz(TEMP_C);
  endfunction

endpackage
