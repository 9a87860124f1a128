"""Layout scripts of the drawn core"""
