"""VETIQ real-number model: model/vetiq_model.sv and its command bench (python3 -m model.bench)."""
