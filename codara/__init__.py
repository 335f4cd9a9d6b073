"""SKY130 layout primitives and a 10-bit SAR ADC analog core."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
