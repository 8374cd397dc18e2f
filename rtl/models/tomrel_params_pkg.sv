// Model parameters of one corner
`timescale 1ns/1fs

package tomrel_params_pkg;
`include "tomrel_params.svh"
endpackage
