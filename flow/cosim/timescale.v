// Timescale for the gate-level netlist in d_cosim

`timescale 1ns / 1ps
