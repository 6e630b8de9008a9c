"""Runs the SystemVerilog model's stream testbench (placeholder until model/s2i_sh.sv exists)."""


class StreamError(Exception):
    pass


def run(params_path, inputs, noise, seed, folder):
    raise StreamError("the SystemVerilog model's stream testbench is not there yet")
