# Model: the detector always compared with the edge two periods back

The first plant formed every detector input from E(k-2), whatever tau was. With the delay line started at 2.6T (tt parameter set, code 5, N = 7, ACC2 in the acquisition gear, frequency loop off), the model pulled tau back to 2T, so it could not show the false lock at 3T of DR-4 that the logic bench must reject. The BBPD samples the delayed copy of SOUT at each SOUT edge, so it compares with the edge m = round(tau/T) periods back. The plant now keeps the last 16 ring edges and forms x1, x2 and x3 from the edge m periods back. The same start now settles at tau/T = 3.00 and a start at 2.3T settles at 2.00 (tests/test_model_loop.py).
