"""ALEPS: charge-pump sizer and stage compiler for SKY130."""
