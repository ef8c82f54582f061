/work/wt-mon/target/release/deps/darling-a53948e0140051a9.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/macros_public.rs

/work/wt-mon/target/release/deps/libdarling-a53948e0140051a9.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/macros_public.rs

/work/wt-mon/target/release/deps/libdarling-a53948e0140051a9.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/macros_public.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/lib.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling-0.10.2/src/macros_public.rs:
