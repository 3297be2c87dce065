"""Vilma active vector modulator generator."""
