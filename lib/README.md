Liberty of ivlsreg at the corners typ, slow and fast, written by the characteriser in char/ (`make characterise`, copied here by `make lib`). The files are held equal to a fresh build by signoff's rebuilt check.
