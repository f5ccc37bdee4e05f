"""Kaoret SRAM macro support code."""
