"""VETIQ measurement code: reading ngspice output, coherent DFTs, power, EVM, pulses."""
